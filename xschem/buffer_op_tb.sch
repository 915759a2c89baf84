v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -120 -20 -180 -20 {lab=in}
N -120 20 -180 20 {lab=ibias}
N 120 0 180 0 {lab=out}
N 0 -60 0 -100 {lab=vdd}
N 0 60 0 100 {lab=0}
N -400 -30 -400 -60 {lab=in}
N -400 30 -400 60 {lab=0}
N -300 -230 -300 -260 {lab=vdd}
N -300 -170 -300 -140 {lab=0}
N -300 170 -300 140 {lab=ibias}
N -300 230 -300 260 {lab=0}
N 300 -30 300 -60 {lab=out}
N 300 30 300 60 {lab=x}
N 300 130 300 100 {lab=x}
N 300 190 300 220 {lab=0}
N 400 130 400 100 {lab=x}
N 400 190 400 220 {lab=0}
N 120 20 180 20 {lab=fb}
N 500 170 500 140 {lab=fb}
N 500 230 500 260 {lab=out}
C {buffer.sym} 0 0 0 0 {name=Xbuf}
C {lab_pin.sym} -180 -20 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} -180 20 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 180 0 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 100 0 0 {name=l5 sig_type=std_logic lab=0}
C {vsource.sym} -400 0 0 0 {name=Vin value="dc 0.8 ac 1" savecurrent=false}
C {lab_pin.sym} -400 -60 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} -400 60 0 0 {name=l7 sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -260 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -140 0 0 {name=l9 sig_type=std_logic lab=0}
C {bsource.sym} -300 200 0 0 {name=Bibias VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise\} : 1)" m=1}
C {lab_pin.sym} -300 140 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -300 260 0 0 {name=l11 sig_type=std_logic lab=0}
C {capa.sym} 300 0 0 0 {name=C1_x m=1 value=6.35p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -60 0 0 {name=l12 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 60 0 0 {name=l13 sig_type=std_logic lab=x}
C {res.sym} 300 160 0 0 {name=RX_x value=23.2k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 100 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 300 220 0 0 {name=l15 sig_type=std_logic lab=0}
C {capa.sym} 400 160 0 0 {name=CX_x m=1 value=95.73f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 100 0 0 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 220 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 20 0 1 {name=l20 sig_type=std_logic lab=fb}
C {vsource.sym} 500 200 0 0 {name=Vtian value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 500 140 0 0 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 260 0 0 {name=l22 sig_type=std_logic lab=out}
C {code_shown.sym} 700 -200 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt

* Bias input at the constant-gm bias's low rise from 50 degC up, as in the buffer testbench
.param ibias_cold=1u rise_low=1.30 hot_c=50 rise=\{rise_low\}

.control
set noaskquit
option numdgt=12

* read the offset at 0.8 V
op
let offset_mv = 1000*(v(out) - v(in))
print offset_mv
quit
.endc
"}
