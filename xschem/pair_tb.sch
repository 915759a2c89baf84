v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -30 -900 -60 {lab=cm}
N -900 30 -900 60 {lab=0}
N -760 -30 -760 -60 {lab=vd}
N -760 30 -760 60 {lab=0}
N -560 -30 -560 -60 {lab=ga}
N -560 30 -560 60 {lab=cm}
N -600 -20 -640 -20 {lab=vd}
N -600 20 -640 20 {lab=0}
N -560 170 -560 140 {lab=gb}
N -560 230 -560 260 {lab=cm}
N -600 180 -640 180 {lab=vd}
N -600 220 -640 220 {lab=0}
N -120 -20 -180 -20 {lab=ga}
N -120 20 -180 20 {lab=gb}
N 120 -20 180 -20 {lab=da_small}
N 120 20 180 20 {lab=db_small}
N 0 -60 0 -100 {lab=tail_small}
N 0 60 0 100 {lab=tail_small}
N 0 -250 0 -280 {lab=0}
N 0 -190 0 -160 {lab=tail_small}
N 260 130 260 100 {lab=da_small}
N 260 190 260 220 {lab=0}
N 360 130 360 100 {lab=db_small}
N 360 190 360 220 {lab=0}
N 580 -20 520 -20 {lab=ga}
N 580 20 520 20 {lab=gb}
N 820 -20 880 -20 {lab=da_medium}
N 820 20 880 20 {lab=db_medium}
N 700 -60 700 -100 {lab=tail_medium}
N 700 60 700 100 {lab=tail_medium}
N 700 -250 700 -280 {lab=0}
N 700 -190 700 -160 {lab=tail_medium}
N 960 130 960 100 {lab=da_medium}
N 960 190 960 220 {lab=0}
N 1060 130 1060 100 {lab=db_medium}
N 1060 190 1060 220 {lab=0}
N 1280 -20 1220 -20 {lab=ga}
N 1280 20 1220 20 {lab=gb}
N 1520 -20 1580 -20 {lab=da_large}
N 1520 20 1580 20 {lab=db_large}
N 1400 -60 1400 -100 {lab=tail_large}
N 1400 60 1400 100 {lab=tail_large}
N 1400 -250 1400 -280 {lab=0}
N 1400 -190 1400 -160 {lab=tail_large}
N 1660 130 1660 100 {lab=da_large}
N 1660 190 1660 220 {lab=0}
N 1760 130 1760 100 {lab=db_large}
N 1760 190 1760 220 {lab=0}
C {vsource.sym} -900 0 0 0 {name=Vcm value=0.8 savecurrent=false}
C {lab_pin.sym} -900 -60 0 0 {name=l1 sig_type=std_logic lab=cm}
C {lab_pin.sym} -900 60 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -760 0 0 0 {name=Vd value=0 savecurrent=false}
C {lab_pin.sym} -760 -60 0 0 {name=l3 sig_type=std_logic lab=vd}
C {lab_pin.sym} -760 60 0 0 {name=l4 sig_type=std_logic lab=0}
C {vcvs.sym} -560 0 0 0 {name=EA value=0.5}
C {lab_pin.sym} -560 -60 0 0 {name=l5 sig_type=std_logic lab=ga}
C {lab_pin.sym} -560 60 0 0 {name=l6 sig_type=std_logic lab=cm}
C {lab_pin.sym} -640 -20 0 0 {name=l7 sig_type=std_logic lab=vd}
C {lab_pin.sym} -640 20 0 0 {name=l8 sig_type=std_logic lab=0}
C {vcvs.sym} -560 200 0 0 {name=EB value=-0.5}
C {lab_pin.sym} -560 140 0 0 {name=l9 sig_type=std_logic lab=gb}
C {lab_pin.sym} -560 260 0 0 {name=l10 sig_type=std_logic lab=cm}
C {lab_pin.sym} -640 180 0 0 {name=l11 sig_type=std_logic lab=vd}
C {lab_pin.sym} -640 220 0 0 {name=l12 sig_type=std_logic lab=0}
C {diff_pair_small.sym} 0 0 0 0 {name=X_small}
C {lab_pin.sym} -180 -20 0 0 {name=l13 sig_type=std_logic lab=ga}
C {lab_pin.sym} -180 20 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 180 -20 0 1 {name=l15 sig_type=std_logic lab=da_small}
C {lab_pin.sym} 180 20 0 1 {name=l16 sig_type=std_logic lab=db_small}
C {lab_pin.sym} 0 -100 0 0 {name=l17 sig_type=std_logic lab=tail_small}
C {lab_pin.sym} 0 100 0 0 {name=l18 sig_type=std_logic lab=tail_small}
C {bsource.sym} 0 -220 0 0 {name=Btail_small VAR=I FUNC="\{tail_cold\}*(temper >= \{hot_c\} ? \{rise_hot\} : 1)" m=1}
C {lab_pin.sym} 0 -280 0 0 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} 0 -160 0 0 {name=l20 sig_type=std_logic lab=tail_small}
C {vsource.sym} 260 160 0 0 {name=VDA_small value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 260 100 0 1 {name=l21 sig_type=std_logic lab=da_small}
C {lab_pin.sym} 260 220 0 1 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 360 160 0 0 {name=VDB_small value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 360 100 0 1 {name=l23 sig_type=std_logic lab=db_small}
C {lab_pin.sym} 360 220 0 1 {name=l24 sig_type=std_logic lab=0}
C {diff_pair_medium.sym} 700 0 0 0 {name=X_medium}
C {lab_pin.sym} 520 -20 0 0 {name=l25 sig_type=std_logic lab=ga}
C {lab_pin.sym} 520 20 0 0 {name=l26 sig_type=std_logic lab=gb}
C {lab_pin.sym} 880 -20 0 1 {name=l27 sig_type=std_logic lab=da_medium}
C {lab_pin.sym} 880 20 0 1 {name=l28 sig_type=std_logic lab=db_medium}
C {lab_pin.sym} 700 -100 0 0 {name=l29 sig_type=std_logic lab=tail_medium}
C {lab_pin.sym} 700 100 0 0 {name=l30 sig_type=std_logic lab=tail_medium}
C {bsource.sym} 700 -220 0 0 {name=Btail_medium VAR=I FUNC="\{tail_cold\}*(temper >= \{hot_c\} ? \{rise_hot\} : 1)" m=1}
C {lab_pin.sym} 700 -280 0 0 {name=l31 sig_type=std_logic lab=0}
C {lab_pin.sym} 700 -160 0 0 {name=l32 sig_type=std_logic lab=tail_medium}
C {vsource.sym} 960 160 0 0 {name=VDA_medium value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 960 100 0 1 {name=l33 sig_type=std_logic lab=da_medium}
C {lab_pin.sym} 960 220 0 1 {name=l34 sig_type=std_logic lab=0}
C {vsource.sym} 1060 160 0 0 {name=VDB_medium value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 1060 100 0 1 {name=l35 sig_type=std_logic lab=db_medium}
C {lab_pin.sym} 1060 220 0 1 {name=l36 sig_type=std_logic lab=0}
C {diff_pair_large.sym} 1400 0 0 0 {name=X_large}
C {lab_pin.sym} 1220 -20 0 0 {name=l37 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 20 0 0 {name=l38 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1580 -20 0 1 {name=l39 sig_type=std_logic lab=da_large}
C {lab_pin.sym} 1580 20 0 1 {name=l40 sig_type=std_logic lab=db_large}
C {lab_pin.sym} 1400 -100 0 0 {name=l41 sig_type=std_logic lab=tail_large}
C {lab_pin.sym} 1400 100 0 0 {name=l42 sig_type=std_logic lab=tail_large}
C {bsource.sym} 1400 -220 0 0 {name=Btail_large VAR=I FUNC="\{tail_cold\}*(temper >= \{hot_c\} ? \{rise_hot\} : 1)" m=1}
C {lab_pin.sym} 1400 -280 0 0 {name=l43 sig_type=std_logic lab=0}
C {lab_pin.sym} 1400 -160 0 0 {name=l44 sig_type=std_logic lab=tail_large}
C {vsource.sym} 1660 160 0 0 {name=VDA_large value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 1660 100 0 1 {name=l45 sig_type=std_logic lab=da_large}
C {lab_pin.sym} 1660 220 0 1 {name=l46 sig_type=std_logic lab=0}
C {vsource.sym} 1760 160 0 0 {name=VDB_large value=\{fold_v\} savecurrent=false}
C {lab_pin.sym} 1760 100 0 1 {name=l47 sig_type=std_logic lab=db_large}
C {lab_pin.sym} 1760 220 0 1 {name=l48 sig_type=std_logic lab=0}
C {code_shown.sym} -900 400 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt

* Tail current of the buffer's first cut, 14 uA with its 1 uA bias input at typ_cold. The hot corners take the
* sizing's low constant-gm rise (1.30 from 50 degC up), at which the sizing's buffer runs set the pair gm it needs.
.param tail_cold=14u rise_hot=1.30 hot_c=50

* Drains at the folding-node voltage of the sizing's typ_cold buffer run (0.720 V)
.param fold_v=0.72

.control
set noaskquit
option numdgt=6

* sweep the differential input over +-50 mV at 0.8 V common mode
dc Vd -0.05 0.05 0.0001

* read each size
foreach size small medium large
  let diff_\{$size\} = i(vdb_\{$size\}) - i(vda_\{$size\})
  let sum_\{$size\} = i(vda_\{$size\}) + i(vdb_\{$size\})
  meas dc diff_low_\{$size\} find diff_\{$size\} at=-0.5m
  meas dc diff_high_\{$size\} find diff_\{$size\} at=0.5m
  meas dc sum_zero_\{$size\} find sum_\{$size\} at=0
  meas dc offset_\{$size\} when diff_\{$size\}=0
  let gm_us_\{$size\} = 1e6*(diff_high_\{$size\} - diff_low_\{$size\})/1m
  let id_ua_\{$size\} = 1e6*sum_zero_\{$size\}/2
  let gm_id_\{$size\} = gm_us_\{$size\}/id_ua_\{$size\}
  let offset_mv_\{$size\} = 1000*offset_\{$size\}
  print gm_us_\{$size\}
  print id_ua_\{$size\}
  print gm_id_\{$size\}
  print offset_mv_\{$size\}
end
quit
.endc
"}
