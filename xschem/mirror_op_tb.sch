v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -30 -900 -60 {lab=vdd}
N -900 30 -900 60 {lab=0}
N -700 -230 -700 -260 {lab=vdd}
N -700 -170 -700 -140 {lab=cas_n}
N -700 -30 -700 -60 {lab=cas_n}
N -700 30 -700 60 {lab=cas_n_low}
N -740 0 -780 0 {lab=cas_n}
N -700 0 -660 0 {lab=0}
N -700 170 -700 140 {lab=cas_n_low}
N -700 230 -700 260 {lab=0}
N -740 200 -780 200 {lab=cas_n_low}
N -700 200 -660 200 {lab=0}
N -400 -30 -400 -60 {lab=vdd}
N -400 30 -400 60 {lab=cas_p}
N -440 0 -480 0 {lab=cas_p}
N -400 0 -360 0 {lab=vdd}
N -400 170 -400 140 {lab=cas_p}
N -400 230 -400 260 {lab=0}
N -120 -40 -160 -40 {lab=ref_small}
N -120 0 -160 0 {lab=mr_small}
N -120 40 -160 40 {lab=cas_n}
N 120 -60 160 -60 {lab=da_small}
N 120 -20 160 -20 {lab=ma_small}
N 120 20 160 20 {lab=db_small}
N 120 60 160 60 {lab=mb_small}
N 0 -120 0 -150 {lab=0}
N 0 120 0 150 {lab=0}
N -200 -270 -200 -300 {lab=vdd}
N -200 -210 -200 -180 {lab=ref_small}
N 260 210 260 180 {lab=da_small}
N 260 270 260 300 {lab=0}
N 360 210 360 180 {lab=db_small}
N 360 270 360 300 {lab=0}
N 580 -40 540 -40 {lab=ref_medium}
N 580 0 540 0 {lab=mr_medium}
N 580 40 540 40 {lab=cas_p}
N 820 -20 860 -20 {lab=da_medium}
N 820 20 860 20 {lab=ma_medium}
N 700 -100 700 -130 {lab=vdd}
N 700 100 700 130 {lab=vdd}
N 500 210 500 180 {lab=ref_medium}
N 500 270 500 300 {lab=0}
N 960 210 960 180 {lab=vdd}
N 960 270 960 300 {lab=da_medium}
N 1280 -40 1240 -40 {lab=ref_large}
N 1280 0 1240 0 {lab=mr_large}
N 1280 40 1240 40 {lab=cas_n}
N 1520 -60 1560 -60 {lab=da_large}
N 1520 -20 1560 -20 {lab=ma_large}
N 1520 20 1560 20 {lab=db_large}
N 1520 60 1560 60 {lab=mb_large}
N 1400 -120 1400 -150 {lab=0}
N 1400 120 1400 150 {lab=0}
N 1200 -270 1200 -300 {lab=vdd}
N 1200 -210 1200 -180 {lab=ref_large}
N 1660 210 1660 180 {lab=da_large}
N 1660 270 1660 300 {lab=0}
N 1760 210 1760 180 {lab=db_large}
N 1760 270 1760 300 {lab=0}
C {vsource.sym} -900 0 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -900 -60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -900 60 0 0 {name=l2 sig_type=std_logic lab=0}
C {isource.sym} -700 -200 0 0 {name=ICAS_N value=\{cas_feed\}}
C {lab_pin.sym} -700 -260 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -140 0 0 {name=l4 sig_type=std_logic lab=cas_n}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 0 0 0 {name=Mcas_n_top
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -700 -60 0 1 {name=l5 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} -700 60 0 1 {name=l6 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} -780 0 0 0 {name=l7 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} -660 0 0 1 {name=l8 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 200 0 0 {name=Mcas_n_bottom
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -700 140 0 1 {name=l9 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} -700 260 0 1 {name=l10 sig_type=std_logic lab=0}
C {lab_pin.sym} -780 200 0 0 {name=l11 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} -660 200 0 1 {name=l12 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 0 0 0 {name=Mcas_p_diode
l=16u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -400 -60 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 60 0 1 {name=l14 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -480 0 0 0 {name=l15 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -360 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {isource.sym} -400 200 0 0 {name=ICAS_P value=\{cas_feed\}}
C {lab_pin.sym} -400 140 0 0 {name=l17 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} -400 260 0 0 {name=l18 sig_type=std_logic lab=0}
C {cascode_mirror_small.sym} 0 0 0 0 {name=X_small}
C {lab_pin.sym} -160 -40 0 0 {name=l19 sig_type=std_logic lab=ref_small}
C {lab_pin.sym} -160 0 0 0 {name=l20 sig_type=std_logic lab=mr_small}
C {lab_pin.sym} -160 40 0 0 {name=l21 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 160 -60 0 1 {name=l22 sig_type=std_logic lab=da_small}
C {lab_pin.sym} 160 -20 0 1 {name=l23 sig_type=std_logic lab=ma_small}
C {lab_pin.sym} 160 20 0 1 {name=l24 sig_type=std_logic lab=db_small}
C {lab_pin.sym} 160 60 0 1 {name=l25 sig_type=std_logic lab=mb_small}
C {lab_pin.sym} 0 -150 0 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 150 0 0 {name=l27 sig_type=std_logic lab=0}
C {isource.sym} -200 -240 0 0 {name=IREF_small value=\{iref_small\}}
C {lab_pin.sym} -200 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -180 0 0 {name=l29 sig_type=std_logic lab=ref_small}
C {vsource.sym} 260 240 0 0 {name=VDA_small value=\{hold_a_small\} savecurrent=false}
C {lab_pin.sym} 260 180 0 0 {name=l30 sig_type=std_logic lab=da_small}
C {lab_pin.sym} 260 300 0 0 {name=l31 sig_type=std_logic lab=0}
C {vsource.sym} 360 240 0 0 {name=VDB_small value=\{hold_b_small\} savecurrent=false}
C {lab_pin.sym} 360 180 0 0 {name=l32 sig_type=std_logic lab=db_small}
C {lab_pin.sym} 360 300 0 0 {name=l33 sig_type=std_logic lab=0}
C {cascode_mirror_medium.sym} 700 0 0 0 {name=X_medium}
C {lab_pin.sym} 540 -40 0 0 {name=l34 sig_type=std_logic lab=ref_medium}
C {lab_pin.sym} 540 0 0 0 {name=l35 sig_type=std_logic lab=mr_medium}
C {lab_pin.sym} 540 40 0 0 {name=l36 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 860 -20 0 1 {name=l37 sig_type=std_logic lab=da_medium}
C {lab_pin.sym} 860 20 0 1 {name=l38 sig_type=std_logic lab=ma_medium}
C {lab_pin.sym} 700 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {isource.sym} 500 240 0 0 {name=IREF_medium value=\{iref_medium\}}
C {lab_pin.sym} 500 180 0 0 {name=l41 sig_type=std_logic lab=ref_medium}
C {lab_pin.sym} 500 300 0 0 {name=l42 sig_type=std_logic lab=0}
C {vsource.sym} 960 240 0 0 {name=VDA_medium value=\{hold_a_medium\} savecurrent=false}
C {lab_pin.sym} 960 180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 300 0 0 {name=l44 sig_type=std_logic lab=da_medium}
C {cascode_mirror_large.sym} 1400 0 0 0 {name=X_large}
C {lab_pin.sym} 1240 -40 0 0 {name=l45 sig_type=std_logic lab=ref_large}
C {lab_pin.sym} 1240 0 0 0 {name=l46 sig_type=std_logic lab=mr_large}
C {lab_pin.sym} 1240 40 0 0 {name=l47 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 1560 -60 0 1 {name=l48 sig_type=std_logic lab=da_large}
C {lab_pin.sym} 1560 -20 0 1 {name=l49 sig_type=std_logic lab=ma_large}
C {lab_pin.sym} 1560 20 0 1 {name=l50 sig_type=std_logic lab=db_large}
C {lab_pin.sym} 1560 60 0 1 {name=l51 sig_type=std_logic lab=mb_large}
C {lab_pin.sym} 1400 -150 0 0 {name=l52 sig_type=std_logic lab=0}
C {lab_pin.sym} 1400 150 0 0 {name=l53 sig_type=std_logic lab=0}
C {isource.sym} 1200 -240 0 0 {name=IREF_large value=\{iref_large\}}
C {lab_pin.sym} 1200 -300 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -180 0 0 {name=l55 sig_type=std_logic lab=ref_large}
C {vsource.sym} 1660 240 0 0 {name=VDA_large value=\{hold_a_large\} savecurrent=false}
C {lab_pin.sym} 1660 180 0 0 {name=l56 sig_type=std_logic lab=da_large}
C {lab_pin.sym} 1660 300 0 0 {name=l57 sig_type=std_logic lab=0}
C {vsource.sym} 1760 240 0 0 {name=VDB_large value=\{hold_b_large\} savecurrent=false}
C {lab_pin.sym} 1760 180 0 0 {name=l58 sig_type=std_logic lab=db_large}
C {lab_pin.sym} 1760 300 0 0 {name=l59 sig_type=std_logic lab=0}
C {code_shown.sym} -900 500 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt

* Design reference currents of the size cells, and the cascode bias feed of the buffer's first cut
.param iref_small=2u iref_medium=3u iref_large=1u cas_feed=1u

* Output holds 0.1 V past the first-cut buffer's extreme node voltages over the six corners.
* The pmos output is held at its drop from VDD.
.param hold_a_small=0.88 hold_b_small=0.88 hold_a_large=1.71 hold_b_large=1.17 hold_a_medium=1.15
.csparam at_a_small=\{hold_a_small\}
.csparam at_b_small=\{hold_b_small\}
.csparam at_a_large=\{hold_a_large\}
.csparam at_b_large=\{hold_b_large\}
.csparam at_a_medium=\{hold_a_medium\}

* sweep tops, 0.1 V past the buffer's other extreme
.csparam top_a_small=1.65
.csparam top_b_small=1.65
.csparam top_a_large=2.2
.csparam top_b_large=2.15
.csparam top_a_medium=2.13

* output currents at the count ratios
.csparam want_a_small=\{iref_small*2/4\}
.csparam want_b_small=\{iref_small*2/4\}
.csparam want_a_large=\{iref_large*10/1\}
.csparam want_b_large=\{iref_large*10/1\}
.csparam want_a_medium=\{iref_medium*4/4\}

* ratio error bands of the binding rows in %
.csparam band_small=1.0
.csparam band_large=0.19
.csparam band_medium=1.27

.control
set noaskquit
option numdgt=6

* Resolve the output currents to 1e-15 A, as the main testbench does
option abstol=1e-15

* read each output's ratio error at its hold
op
set outs = ( a_small b_small a_large b_large a_medium )
set sizes = ( small small large large medium )
set letters = ( a b a b a )
foreach k 1 2 3 4 5
  set out = $outs[$k]
  set size = $sizes[$k]
  set letter = $letters[$k]
  let ratio_err_pct_\{$size\}_\{$letter\} = 100*(-i(vd\{$out\})/want_\{$out\} - 1)
  print ratio_err_pct_\{$size\}_\{$letter\}
end
quit
.endc
"}
