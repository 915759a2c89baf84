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
N 500 -30 500 -60 {lab=0}
N 500 30 500 60 {lab=out}
N 120 20 180 20 {lab=fb}
N 500 170 500 140 {lab=fb}
N 500 230 500 260 {lab=out}
N 600 170 600 140 {lab=0}
N 600 230 600 260 {lab=fb}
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
C {isource.sym} 500 0 0 0 {name=Iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 500 -60 0 0 {name=l18 sig_type=std_logic lab=0}
C {lab_pin.sym} 500 60 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 180 20 0 1 {name=l20 sig_type=std_logic lab=fb}
C {vsource.sym} 500 200 0 0 {name=Vtian value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 500 140 0 0 {name=l21 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 260 0 0 {name=l22 sig_type=std_logic lab=out}
C {isource.sym} 600 200 0 0 {name=Itian value="dc 0 ac 0"}
C {lab_pin.sym} 600 140 0 0 {name=l23 sig_type=std_logic lab=0}
C {lab_pin.sym} 600 260 0 0 {name=l24 sig_type=std_logic lab=fb}
C {code_shown.sym} 700 -200 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt

* Bias input at the constant-gm bias's low rise from 50 degC up, where the pair's gm is least.
* idd_max is read again at the high rise, where the current is greatest.
.param ibias_cold=1u rise_low=1.30 rise_high=1.45 hot_c=50 high=0
.param rise=\{high ? rise_high : rise_low\}

.control
set noaskquit
option numdgt=12

* read the supply current at 0.8 V
op
let idd_ua = -1e6*i(vdd)
print idd_ua

* Read the closed loop as the single loop that gives it, L = H/(1 - H) with H from IN to OUT.
* This is what the section's Q sees. Where IN and FB do not reach OUT alike, it differs from the
* loop's own gain below.
ac dec 40 1 1e9
let h = v(out)/v(in)
let h_db = db(h)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac a0_db find loop_db at=10
meas ac fu_hz when loop_db=0 fall=1
meas ac loop_phase_fu find loop_phase at=fu_hz
meas ac f3db_hz when h_db=-3.0103 fall=1
let fu_mhz = fu_hz/1e6
let pm_deg = 180 + loop_phase_fu
let f3db_mhz = f3db_hz/1e6
print fu_mhz
print pm_deg
print f3db_mhz
print a0_db

* break the loop at FB with a unit voltage in series, then a unit current into FB
alter vin ac = 0
alter vtian ac = 1
ac dec 40 1 1e9
set voltage_run = $curplot
alter vtian ac = 0
alter itian ac = 1
ac dec 40 1 1e9
alter itian ac = 0
alter vin ac = 1

* combine both runs into the loop gain (Tian), cleared of the current that FB draws
let out_v = \{$voltage_run\}.out
let fb_v = \{$voltage_run\}.fb
let probe_i = i(vtian)
let tian = (fb_v*(probe_i - 1) - out_v*probe_i)/(fb_v*(2 - probe_i) - out_v*(1 - probe_i))
let tian_db = db(tian)
let tian_phase = 180*cph(tian)/pi
meas ac loop_a0_db find tian_db at=10
meas ac loop_fu_hz when tian_db=0 fall=1
meas ac tian_phase_fu find tian_phase at=loop_fu_hz
let loop_fu_mhz = loop_fu_hz/1e6
let loop_pm_deg = 180 + tian_phase_fu
print loop_fu_mhz
print loop_pm_deg
print loop_a0_db

* drive a unit current into OUT with IN held for the output impedance at f0
alter vin ac = 0
alter iprobe ac = 1
ac lin 1 1260.7e3 1260.7e3
let zout_ohm = vm(out)
print zout_ohm
alter iprobe ac = 0
alter vin ac = 1

* write the input sweep for the gain error and swing
dc vin 0.1 2.0 10m
wrdata sweep.txt v(out)

* refer the output noise to the input, over |H|, at 100 kHz and 1 MHz
noise v(out) vin dec 1 100e3 1e6
setplot previous
let noise_nv_100k = 1e9*inoise_spectrum[0]
let noise_nv_1m = 1e9*inoise_spectrum[1]
print noise_nv_100k
print noise_nv_1m

* read the supply current again at the high rise
alterparam high=1
reset
op
let idd_max_ua = -1e6*i(vdd)
print idd_max_ua
quit
.endc
"}
