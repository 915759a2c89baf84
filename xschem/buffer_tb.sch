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
N -120 580 -180 580 {lab=in_zout}
N -120 620 -180 620 {lab=ibias_zout}
N 120 600 180 600 {lab=out_zout}
N 0 540 0 500 {lab=vdd_zout}
N 0 660 0 700 {lab=0}
N -400 570 -400 540 {lab=in_zout}
N -400 630 -400 660 {lab=0}
N -300 370 -300 340 {lab=vdd_zout}
N -300 430 -300 460 {lab=0}
N -300 770 -300 740 {lab=ibias_zout}
N -300 830 -300 860 {lab=0}
N 200 570 200 540 {lab=0}
N 200 630 200 660 {lab=out_zout}
N 300 570 300 540 {lab=out_zout}
N 300 630 300 660 {lab=x_zout}
N 300 730 300 700 {lab=x_zout}
N 300 790 300 820 {lab=0}
N 400 730 400 700 {lab=x_zout}
N 400 790 400 820 {lab=0}
N -120 1180 -180 1180 {lab=in_max}
N -120 1220 -180 1220 {lab=ibias_max}
N 120 1200 180 1200 {lab=out_max}
N 0 1140 0 1100 {lab=vdd_max}
N 0 1260 0 1300 {lab=0}
N -400 1170 -400 1140 {lab=in_max}
N -400 1230 -400 1260 {lab=0}
N -300 970 -300 940 {lab=vdd_max}
N -300 1030 -300 1060 {lab=0}
N -300 1370 -300 1340 {lab=ibias_max}
N -300 1430 -300 1460 {lab=0}
N 300 1170 300 1140 {lab=out_max}
N 300 1230 300 1260 {lab=x_max}
N 300 1330 300 1300 {lab=x_max}
N 300 1390 300 1420 {lab=0}
N 400 1330 400 1300 {lab=x_max}
N 400 1390 400 1420 {lab=0}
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
C {bsource.sym} -300 200 0 0 {name=Bibias VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise_low\} : 1)" m=1}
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
C {buffer.sym} 0 600 0 0 {name=Xbuf_zout}
C {lab_pin.sym} -180 580 0 0 {name=l18 sig_type=std_logic lab=in_zout}
C {lab_pin.sym} -180 620 0 0 {name=l19 sig_type=std_logic lab=ibias_zout}
C {lab_pin.sym} 180 600 0 1 {name=l20 sig_type=std_logic lab=out_zout}
C {lab_pin.sym} 0 500 0 0 {name=l21 sig_type=std_logic lab=vdd_zout}
C {lab_pin.sym} 0 700 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} -400 600 0 0 {name=Vin_zout value=0.8 savecurrent=false}
C {lab_pin.sym} -400 540 0 0 {name=l23 sig_type=std_logic lab=in_zout}
C {lab_pin.sym} -400 660 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} -300 400 0 0 {name=Vdd_zout value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 340 0 0 {name=l25 sig_type=std_logic lab=vdd_zout}
C {lab_pin.sym} -300 460 0 0 {name=l26 sig_type=std_logic lab=0}
C {bsource.sym} -300 800 0 0 {name=Bibias_zout VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise_low\} : 1)" m=1}
C {lab_pin.sym} -300 740 0 0 {name=l27 sig_type=std_logic lab=ibias_zout}
C {lab_pin.sym} -300 860 0 0 {name=l28 sig_type=std_logic lab=0}
C {isource.sym} 200 600 0 0 {name=Iprobe value="dc 0 ac 1"}
C {lab_pin.sym} 200 540 0 0 {name=l29 sig_type=std_logic lab=0}
C {lab_pin.sym} 200 660 0 0 {name=l30 sig_type=std_logic lab=out_zout}
C {capa.sym} 300 600 0 0 {name=C1_x_zout m=1 value=6.35p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 540 0 0 {name=l31 sig_type=std_logic lab=out_zout}
C {lab_pin.sym} 300 660 0 0 {name=l32 sig_type=std_logic lab=x_zout}
C {res.sym} 300 760 0 0 {name=RX_x_zout value=23.2k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 700 0 0 {name=l33 sig_type=std_logic lab=x_zout}
C {lab_pin.sym} 300 820 0 0 {name=l34 sig_type=std_logic lab=0}
C {capa.sym} 400 760 0 0 {name=CX_x_zout m=1 value=95.73f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 700 0 0 {name=l35 sig_type=std_logic lab=x_zout}
C {lab_pin.sym} 400 820 0 0 {name=l36 sig_type=std_logic lab=0}
C {buffer.sym} 0 1200 0 0 {name=Xbuf_max}
C {lab_pin.sym} -180 1180 0 0 {name=l37 sig_type=std_logic lab=in_max}
C {lab_pin.sym} -180 1220 0 0 {name=l38 sig_type=std_logic lab=ibias_max}
C {lab_pin.sym} 180 1200 0 1 {name=l39 sig_type=std_logic lab=out_max}
C {lab_pin.sym} 0 1100 0 0 {name=l40 sig_type=std_logic lab=vdd_max}
C {lab_pin.sym} 0 1300 0 0 {name=l41 sig_type=std_logic lab=0}
C {vsource.sym} -400 1200 0 0 {name=Vin_max value=0.8 savecurrent=false}
C {lab_pin.sym} -400 1140 0 0 {name=l42 sig_type=std_logic lab=in_max}
C {lab_pin.sym} -400 1260 0 0 {name=l43 sig_type=std_logic lab=0}
C {vsource.sym} -300 1000 0 0 {name=Vdd_max value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 940 0 0 {name=l44 sig_type=std_logic lab=vdd_max}
C {lab_pin.sym} -300 1060 0 0 {name=l45 sig_type=std_logic lab=0}
C {bsource.sym} -300 1400 0 0 {name=Bibias_max VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise_high\} : 1)" m=1}
C {lab_pin.sym} -300 1340 0 0 {name=l46 sig_type=std_logic lab=ibias_max}
C {lab_pin.sym} -300 1460 0 0 {name=l47 sig_type=std_logic lab=0}
C {capa.sym} 300 1200 0 0 {name=C1_x_max m=1 value=6.35p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1140 0 0 {name=l48 sig_type=std_logic lab=out_max}
C {lab_pin.sym} 300 1260 0 0 {name=l49 sig_type=std_logic lab=x_max}
C {res.sym} 300 1360 0 0 {name=RX_x_max value=23.2k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 300 1300 0 0 {name=l50 sig_type=std_logic lab=x_max}
C {lab_pin.sym} 300 1420 0 0 {name=l51 sig_type=std_logic lab=0}
C {capa.sym} 400 1360 0 0 {name=CX_x_max m=1 value=95.73f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1300 0 0 {name=l52 sig_type=std_logic lab=x_max}
C {lab_pin.sym} 400 1420 0 0 {name=l53 sig_type=std_logic lab=0}
C {code_shown.sym} 700 -200 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt

* Bias input at the constant-gm bias's low rise from 50 degC up, where the pair's gm is least. The
* idd_max copy takes the high rise, where the current is greatest.
.param ibias_cold=1u rise_low=1.30 rise_high=1.45 hot_c=50

.control
set noaskquit
option numdgt=12

* read the supply currents and the offset at 0.8 V
op
let idd_ua = -1e6*i(vdd)
let idd_max_ua = -1e6*i(vdd_max)
let offset_mv = 1000*(v(out) - v(in))
print idd_ua
print idd_max_ua
print offset_mv

* Take the loop gain from the closed loop, because the feedback stays inside the cell. The pair
* compares IN with OUT, so H = L/(1 + L) from IN to OUT and L = H/(1 - H).
ac dec 50 1 1e9
let h = v(out)/v(in)
let h_db = db(h)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac a0_db find loop_db at=10
meas ac fu_hz when loop_db=0 fall=1
meas ac loop_phase_fu find loop_phase at=fu_hz
meas ac f3db_hz when h_db=-3.0103 fall=1
meas ac zout_ohm find vm(out_zout) at=1260.7e3
let fu_mhz = fu_hz/1e6
let pm_deg = 180 + loop_phase_fu
let f3db_mhz = f3db_hz/1e6
print fu_mhz
print pm_deg
print f3db_mhz
print a0_db
print zout_ohm

* write the input sweep for the gain error and swing
dc vin 0.1 2.0 1m
wrdata sweep.txt v(out)

* refer the output noise to the input, over |H|
noise v(out) vin lin 1 100e3 100e3
let noise_nv_100k = 1e9*inoise_spectrum
print noise_nv_100k
noise v(out) vin lin 1 1e6 1e6
let noise_nv_1m = 1e9*inoise_spectrum
print noise_nv_1m
quit
.endc
"}
