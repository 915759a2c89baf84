v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -700 -60 -700 -30 {lab=cm}
N -700 30 -700 60 {lab=0}
N -560 -60 -560 -30 {lab=vc}
N -560 30 -560 60 {lab=0}
N -700 240 -700 270 {lab=rd_small}
N -700 330 -700 360 {lab=0}
N -700 440 -700 470 {lab=area_small}
N -700 530 -700 560 {lab=0}
N -360 240 -360 270 {lab=rd_medium}
N -360 330 -360 360 {lab=0}
N -360 440 -360 470 {lab=area_medium}
N -360 530 -360 560 {lab=0}
N -20 240 -20 270 {lab=rd_large}
N -20 330 -20 360 {lab=0}
N -20 440 -20 470 {lab=area_large}
N -20 530 -20 560 {lab=0}
N 20 0 80 0 {lab=a_small}
N 20 0 20 70 {lab=a_small}
N 20 130 20 170 {lab=cm}
N 320 0 380 0 {lab=b_small}
N 380 0 380 70 {lab=b_small}
N 380 130 380 170 {lab=cm}
N 200 -100 200 -60 {lab=g_small}
N 200 -200 200 -160 {lab=vc}
N 200 60 200 100 {lab=0}
N 580 0 640 0 {lab=a_medium}
N 580 0 580 70 {lab=a_medium}
N 580 130 580 170 {lab=cm}
N 880 0 940 0 {lab=b_medium}
N 940 0 940 70 {lab=b_medium}
N 940 130 940 170 {lab=cm}
N 760 -100 760 -60 {lab=g_medium}
N 760 -200 760 -160 {lab=vc}
N 760 60 760 100 {lab=0}
N 1140 0 1200 0 {lab=a_large}
N 1140 0 1140 70 {lab=a_large}
N 1140 130 1140 170 {lab=cm}
N 1440 0 1500 0 {lab=b_large}
N 1500 0 1500 70 {lab=b_large}
N 1500 130 1500 170 {lab=cm}
N 1320 -100 1320 -60 {lab=g_large}
N 1320 -200 1320 -160 {lab=vc}
N 1320 60 1320 100 {lab=0}
C {vsource.sym} -700 0 0 0 {name=Vcm value="0.8" savecurrent=false}
C {lab_pin.sym} -700 -60 0 0 {name=l1 sig_type=std_logic lab=cm}
C {gnd.sym} -700 60 0 0 {name=l2 lab=0}
C {vsource.sym} -560 0 0 0 {name=VC value="2.5" savecurrent=false}
C {lab_pin.sym} -560 -60 0 0 {name=l3 sig_type=std_logic lab=vc}
C {gnd.sym} -560 60 0 0 {name=l4 lab=0}
C {vsource.sym} -700 300 0 0 {name=Vrd_small value="\{1/(4*3.141592654*f0_target*0.5p*q_target)\}" savecurrent=false}
C {lab_pin.sym} -700 240 0 0 {name=l5 sig_type=std_logic lab=rd_small}
C {gnd.sym} -700 360 0 0 {name=l6 lab=0}
C {vsource.sym} -700 500 0 0 {name=Varea_small value="10" savecurrent=false}
C {lab_pin.sym} -700 440 0 0 {name=l7 sig_type=std_logic lab=area_small}
C {gnd.sym} -700 560 0 0 {name=l8 lab=0}
C {vsource.sym} -360 300 0 0 {name=Vrd_medium value="\{1/(4*3.141592654*f0_target*1p*q_target)\}" savecurrent=false}
C {lab_pin.sym} -360 240 0 0 {name=l9 sig_type=std_logic lab=rd_medium}
C {gnd.sym} -360 360 0 0 {name=l10 lab=0}
C {vsource.sym} -360 500 0 0 {name=Varea_medium value="20" savecurrent=false}
C {lab_pin.sym} -360 440 0 0 {name=l11 sig_type=std_logic lab=area_medium}
C {gnd.sym} -360 560 0 0 {name=l12 lab=0}
C {vsource.sym} -20 300 0 0 {name=Vrd_large value="\{1/(4*3.141592654*f0_target*2p*q_target)\}" savecurrent=false}
C {lab_pin.sym} -20 240 0 0 {name=l13 sig_type=std_logic lab=rd_large}
C {gnd.sym} -20 360 0 0 {name=l14 lab=0}
C {vsource.sym} -20 500 0 0 {name=Varea_large value="40" savecurrent=false}
C {lab_pin.sym} -20 440 0 0 {name=l15 sig_type=std_logic lab=area_large}
C {gnd.sym} -20 560 0 0 {name=l16 lab=0}
C {triode_string_small.sym} 200 0 0 0 {name=X_small}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=a_small}
C {vsource.sym} 20 100 0 0 {name=VA_small value="5m" savecurrent=false}
C {lab_pin.sym} 20 170 0 0 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 380 0 0 1 {name=l19 sig_type=std_logic lab=b_small}
C {vsource.sym} 380 100 0 0 {name=VB_small value="-5m" savecurrent=false}
C {lab_pin.sym} 380 170 0 1 {name=l20 sig_type=std_logic lab=cm}
C {lab_pin.sym} 200 -80 0 1 {name=l21 sig_type=std_logic lab=g_small}
C {vsource.sym} 200 -130 0 0 {name=VG_small value="0" savecurrent=false}
C {lab_pin.sym} 200 -200 0 0 {name=l22 sig_type=std_logic lab=vc}
C {gnd.sym} 200 100 0 0 {name=l23 lab=0}
C {triode_string_medium.sym} 760 0 0 0 {name=X_medium}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=a_medium}
C {vsource.sym} 580 100 0 0 {name=VA_medium value="5m" savecurrent=false}
C {lab_pin.sym} 580 170 0 0 {name=l25 sig_type=std_logic lab=cm}
C {lab_pin.sym} 940 0 0 1 {name=l26 sig_type=std_logic lab=b_medium}
C {vsource.sym} 940 100 0 0 {name=VB_medium value="-5m" savecurrent=false}
C {lab_pin.sym} 940 170 0 1 {name=l27 sig_type=std_logic lab=cm}
C {lab_pin.sym} 760 -80 0 1 {name=l28 sig_type=std_logic lab=g_medium}
C {vsource.sym} 760 -130 0 0 {name=VG_medium value="0" savecurrent=false}
C {lab_pin.sym} 760 -200 0 0 {name=l29 sig_type=std_logic lab=vc}
C {gnd.sym} 760 100 0 0 {name=l30 lab=0}
C {triode_string_large.sym} 1320 0 0 0 {name=X_large}
C {lab_pin.sym} 1140 0 0 0 {name=l31 sig_type=std_logic lab=a_large}
C {vsource.sym} 1140 100 0 0 {name=VA_large value="5m" savecurrent=false}
C {lab_pin.sym} 1140 170 0 0 {name=l32 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1500 0 0 1 {name=l33 sig_type=std_logic lab=b_large}
C {vsource.sym} 1500 100 0 0 {name=VB_large value="-5m" savecurrent=false}
C {lab_pin.sym} 1500 170 0 1 {name=l34 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1320 -80 0 1 {name=l35 sig_type=std_logic lab=g_large}
C {vsource.sym} 1320 -130 0 0 {name=VG_large value="0" savecurrent=false}
C {lab_pin.sym} 1320 -200 0 0 {name=l36 sig_type=std_logic lab=vc}
C {gnd.sym} 1320 100 0 0 {name=l37 lab=0}
C {code_shown.sym} -700 700 0 0 {name=commands only_toplevel=false value=".include $ROOT/prototype/section4.spice
.lib cornerMOShv.lib mos_tt

.control
set noaskquit
option numdgt=6

* sweep the gate down from 4.5 V at three common modes, stopping at 1.5 V because an extracted string that is off converges poorly
foreach cm 0.79 0.81 0.80
  alter Vcm dc = $cm
  dc VC 4.5 1.5 -0.005
end

* read each size
foreach size small medium large
  let res_\{$size\} = -0.01/dc3.i(va_\{$size\})/1k
  let res_low_\{$size\} = -0.01/dc1.i(va_\{$size\})/1k
  let res_high_\{$size\} = -0.01/dc2.i(va_\{$size\})/1k
  let res_design_\{$size\} = dc3.v(rd_\{$size\})[0]/1k
  let cond_\{$size\} = -1e8*dc3.i(va_\{$size\})
  let cond_design_\{$size\} = 1e3/res_design_\{$size\} + 0*cond_\{$size\}
  meas dc r25_kohm_\{$size\} find res_\{$size\} at=2.5
  meas dc r33_kohm_\{$size\} find res_\{$size\} at=3.3

* search on conductance in uS, which stays finite where a string turns off
  meas dc vc_design_\{$size\} when cond_\{$size\}=cond_design_\{$size\}
  meas dc res_low_at_\{$size\} find res_low_\{$size\} at=vc_design_\{$size\}
  meas dc res_high_at_\{$size\} find res_high_\{$size\} at=vc_design_\{$size\}
  let cm_pct_\{$size\} = 50*(res_high_at_\{$size\} - res_low_at_\{$size\})/res_design_\{$size\}
  print cm_pct_\{$size\}
end

* gate capacitance at 2.5 V
alter Vcm dc = 0.8
alter VC dc = 2.5
alter VC ac = 1
ac lin 1 100k 100k
foreach size small medium large
  let cgg_ff_\{$size\} = abs(imag(i(vg_\{$size\})))/(2*pi*1e5)*1e15
  let cgg_area_\{$size\} = cgg_ff_\{$size\}/dc3.v(area_\{$size\})[0]
  print cgg_ff_\{$size\}
  print cgg_area_\{$size\}
end
quit
.endc"}
