v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -40 -220 -40 {lab=inp}
N -160 40 -220 40 {lab=inn}
N -160 0 -220 0 {lab=vc}
N 160 -40 220 -40 {lab=outp}
N 160 40 220 40 {lab=outn}
N 0 -120 0 -160 {lab=vdd}
N -40 120 -40 160 {lab=ibias_p}
N 40 120 40 160 {lab=ibias_n}
N 0 120 0 200 {lab=0}
N -600 -230 -600 -260 {lab=inp}
N -600 -170 -600 -140 {lab=0}
N -500 -230 -500 -260 {lab=inn}
N -500 -170 -500 -140 {lab=0}
N -400 -230 -400 -260 {lab=vc}
N -400 -170 -400 -140 {lab=0}
N -300 -230 -300 -260 {lab=vdd}
N -300 -170 -300 -140 {lab=0}
N -500 170 -500 140 {lab=ibias_p}
N -500 230 -500 260 {lab=feed_p}
N -500 370 -500 340 {lab=feed_p}
N -500 430 -500 460 {lab=0}
N -400 170 -400 140 {lab=ibias_n}
N -400 230 -400 260 {lab=feed_n}
N -400 370 -400 340 {lab=feed_n}
N -400 430 -400 460 {lab=0}
C {section4.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -220 -40 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -220 40 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=vc}
C {lab_pin.sym} 220 -40 0 1 {name=l4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 40 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 -160 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 160 0 0 {name=l7 sig_type=std_logic lab=ibias_p}
C {lab_pin.sym} 40 160 0 1 {name=l8 sig_type=std_logic lab=ibias_n}
C {lab_pin.sym} 0 200 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -600 -200 0 0 {name=Vinp value="dc \{cm\} ac 0" savecurrent=false}
C {lab_pin.sym} -600 -260 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -600 -140 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -500 -200 0 0 {name=Vinn value="dc \{cm\} ac 0" savecurrent=false}
C {lab_pin.sym} -500 -260 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} -500 -140 0 0 {name=l13 sig_type=std_logic lab=0}
C {bsource.sym} -400 -200 0 0 {name=Bvc VAR=V FUNC="temper >= \{hot_c\} ? \{vc_typ_hot\} : \{vc_typ_cold\}" m=1}
C {lab_pin.sym} -400 -260 0 0 {name=l14 sig_type=std_logic lab=vc}
C {lab_pin.sym} -400 -140 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vdd value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -300 -260 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -140 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -500 200 0 0 {name=Vbias_p value=0 savecurrent=false}
C {lab_pin.sym} -500 140 0 0 {name=l18 sig_type=std_logic lab=ibias_p}
C {lab_pin.sym} -500 260 0 0 {name=l19 sig_type=std_logic lab=feed_p}
C {bsource.sym} -500 400 0 0 {name=Bibias_p VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise\} : 1)" m=1}
C {lab_pin.sym} -500 340 0 0 {name=l20 sig_type=std_logic lab=feed_p}
C {lab_pin.sym} -500 460 0 0 {name=l21 sig_type=std_logic lab=0}
C {vsource.sym} -400 200 0 0 {name=Vbias_n value=0 savecurrent=false}
C {lab_pin.sym} -400 140 0 0 {name=l22 sig_type=std_logic lab=ibias_n}
C {lab_pin.sym} -400 260 0 0 {name=l23 sig_type=std_logic lab=feed_n}
C {bsource.sym} -400 400 0 0 {name=Bibias_n VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise\} : 1)" m=1}
C {lab_pin.sym} -400 340 0 0 {name=l24 sig_type=std_logic lab=feed_n}
C {lab_pin.sym} -400 460 0 0 {name=l25 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -300 0 0 {name=commands only_toplevel=false value=".include $ROOT/prototype/tune_start.spice
.include $ROOT/prototype/op_start.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* Input common mode, and the bias at the buffer testbench's low rise from 50 degC up
.param cm=0.8 ibias_cold=1u rise=1.30 hot_c=50

* Bvc holds VC at the sizing's typical VC for the deck's temperature (vc_typ_cold below 50 degC,
* vc_typ_hot from 50 degC), with no search, as in the op testbench

.control
option numdgt=10

* read VC at the operating point, since the AC plot holds small-signal values
op
print vc

* drive VDD alone at 100 kHz
ac lin 1 100e3 100e3

* Clip each rejection at 200 dB, where the output is below 1e-10 of the supply. A perfectly symmetric
* deck leaves exactly zero at the difference, whose logarithm would be infinite.
let supply = mag(v(vdd))
let floor = 1e-10*supply
let diff = mag(v(outp) - v(outn))
let diff_clipped = diff + (diff lt floor)*(floor - diff)
let psrr_db = -20*log10(diff_clipped/supply)
let single_p = mag(v(outp))
let single_p_clipped = single_p + (single_p lt floor)*(floor - single_p)
let psrr_p_db = -20*log10(single_p_clipped/supply)
let single_n = mag(v(outn))
let single_n_clipped = single_n + (single_n lt floor)*(floor - single_n)
let psrr_n_db = -20*log10(single_n_clipped/supply)
print psrr_db
print psrr_p_db
print psrr_n_db
quit
.endc
"}
