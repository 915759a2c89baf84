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
N -500 230 -500 260 {lab=0}
N -400 170 -400 140 {lab=ibias_n}
N -400 230 -400 260 {lab=0}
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
C {vsource.sym} -600 -200 0 0 {name=Vinp value="dc \{cm\} ac 0.5" savecurrent=false}
C {lab_pin.sym} -600 -260 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} -600 -140 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -500 -200 0 0 {name=Vinn value="dc \{cm\} ac 0.5 180" savecurrent=false}
C {lab_pin.sym} -500 -260 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} -500 -140 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vc value="dc 2.5" savecurrent=false}
C {lab_pin.sym} -400 -260 0 0 {name=l14 sig_type=std_logic lab=vc}
C {lab_pin.sym} -400 -140 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -260 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 -140 0 0 {name=l17 sig_type=std_logic lab=0}
C {bsource.sym} -500 200 0 0 {name=Bibias_p VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise\} : 1)" m=1}
C {lab_pin.sym} -500 140 0 0 {name=l18 sig_type=std_logic lab=ibias_p}
C {lab_pin.sym} -500 260 0 0 {name=l19 sig_type=std_logic lab=0}
C {bsource.sym} -400 200 0 0 {name=Bibias_n VAR=I FUNC="\{ibias_cold\}*(temper >= \{hot_c\} ? \{rise\} : 1)" m=1}
C {lab_pin.sym} -400 140 0 0 {name=l20 sig_type=std_logic lab=ibias_n}
C {lab_pin.sym} -400 260 0 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} 400 -300 0 0 {name=commands only_toplevel=false value=".include $ROOT/prototype/section4.spice
.include $ROOT/prototype/tune_start.spice
.include $ROOT/prototype/op_start.spice
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ

* Input common mode, and the bias at the buffer testbench's low rise from 50 degC up
.param cm=0.8 ibias_cold=1u rise=1.30 hot_c=50

* Search VC, then print vc, f0_error_pct, q_error_pct and the signed errors
.include $ROOT/xschem/tune_search.ctl

.control
* f0 of the difference at the tuned VC with the input common mode at 0.79 V and 0.81 V, as its shift
* in % from f0 at 0.8 V (design review R11), warm-started by the search's node sets
option klu
foreach cm 079 081
  alter vinp dc = $cm/100
  alter vinn dc = $cm/100
  ac dec $tune_ppd $tune_fstart $tune_fstop
  let ph = 180/pi*cph((v(xdut.yp) - v(xdut.yn))/(v(inp) - v(inn)))
  let last = length(ph) - 1
  let ok = \{$tune_store\}.tune_ok
  if (ok eq 1) and (ph[0] gt -90) and (ph[last] lt -90)
    meas ac f0_cm when ph=-90
    let f0_cm\{$cm\}_pct = 100*(f0_cm/\{$tune_store\}.tune_fd - 1)
    print f0_cm\{$cm\}_pct
  else
    echo f0_cm\{$cm\}_pct = failed
  end
end
alter vinp dc = 0.8
alter vinn dc = 0.8
quit
.endc
"}
