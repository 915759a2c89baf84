v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -220 -20 -160 -20 {lab=ca_t_small}
N -220 20 -160 20 {lab=ca_b_small}
N 160 -20 220 -20 {lab=cb_t_small}
N 160 20 220 20 {lab=cb_b_small}
N 0 80 0 120 {lab=0}
N -180 300 -180 330 {lab=ca_t_small}
N -180 390 -180 420 {lab=0}
N -80 300 -80 330 {lab=ca_b_small}
N -80 390 -80 420 {lab=0}
N 20 300 20 330 {lab=cb_t_small}
N 20 390 20 420 {lab=0}
N 120 300 120 330 {lab=cb_b_small}
N 120 390 120 420 {lab=0}
N 580 -20 640 -20 {lab=c1_t_medium}
N 580 20 640 20 {lab=c1_b_medium}
N 960 -20 1020 -20 {lab=c2_t_medium}
N 960 20 1020 20 {lab=c2_b_medium}
N 800 80 800 120 {lab=0}
N 620 300 620 330 {lab=c1_t_medium}
N 620 390 620 420 {lab=0}
N 720 300 720 330 {lab=c1_b_medium}
N 720 390 720 420 {lab=0}
N 820 300 820 330 {lab=c2_t_medium}
N 820 390 820 420 {lab=0}
N 920 300 920 330 {lab=c2_b_medium}
N 920 390 920 420 {lab=0}
N 1480 -60 1540 -60 {lab=c1p_t_large}
N 1480 -20 1540 -20 {lab=c1p_b_large}
N 1480 20 1540 20 {lab=c2p_t_large}
N 1480 60 1540 60 {lab=c2p_b_large}
N 1860 -60 1920 -60 {lab=c1n_t_large}
N 1860 -20 1920 -20 {lab=c1n_b_large}
N 1860 20 1920 20 {lab=c2n_t_large}
N 1860 60 1920 60 {lab=c2n_b_large}
N 1700 120 1700 160 {lab=0}
N 1340 300 1340 330 {lab=c1p_t_large}
N 1340 390 1340 420 {lab=0}
N 1440 300 1440 330 {lab=c1p_b_large}
N 1440 390 1440 420 {lab=0}
N 1540 300 1540 330 {lab=c2p_t_large}
N 1540 390 1540 420 {lab=0}
N 1640 300 1640 330 {lab=c2p_b_large}
N 1640 390 1640 420 {lab=0}
N 1740 300 1740 330 {lab=c1n_t_large}
N 1740 390 1740 420 {lab=0}
N 1840 300 1840 330 {lab=c1n_b_large}
N 1840 390 1840 420 {lab=0}
N 1940 300 1940 330 {lab=c2n_t_large}
N 1940 390 1940 420 {lab=0}
N 2040 300 2040 330 {lab=c2n_b_large}
N 2040 390 2040 420 {lab=0}
C {mim_array_small.sym} 0 0 0 0 {name=X_small}
C {lab_pin.sym} -220 -20 0 0 {name=l1 sig_type=std_logic lab=ca_t_small}
C {lab_pin.sym} -220 20 0 0 {name=l2 sig_type=std_logic lab=ca_b_small}
C {lab_pin.sym} 220 -20 0 1 {name=l3 sig_type=std_logic lab=cb_t_small}
C {lab_pin.sym} 220 20 0 1 {name=l4 sig_type=std_logic lab=cb_b_small}
C {gnd.sym} 0 120 0 0 {name=l5 lab=0}
C {vsource.sym} -180 360 0 0 {name=VCA_T_small value=0 savecurrent=false}
C {lab_pin.sym} -180 300 0 0 {name=l6 sig_type=std_logic lab=ca_t_small}
C {gnd.sym} -180 420 0 0 {name=l7 lab=0}
C {vsource.sym} -80 360 0 0 {name=VCA_B_small value=0 savecurrent=false}
C {lab_pin.sym} -80 300 0 0 {name=l8 sig_type=std_logic lab=ca_b_small}
C {gnd.sym} -80 420 0 0 {name=l9 lab=0}
C {vsource.sym} 20 360 0 0 {name=VCB_T_small value=0 savecurrent=false}
C {lab_pin.sym} 20 300 0 0 {name=l10 sig_type=std_logic lab=cb_t_small}
C {gnd.sym} 20 420 0 0 {name=l11 lab=0}
C {vsource.sym} 120 360 0 0 {name=VCB_B_small value=0 savecurrent=false}
C {lab_pin.sym} 120 300 0 0 {name=l12 sig_type=std_logic lab=cb_b_small}
C {gnd.sym} 120 420 0 0 {name=l13 lab=0}
C {mim_array_medium.sym} 800 0 0 0 {name=X_medium}
C {lab_pin.sym} 580 -20 0 0 {name=l14 sig_type=std_logic lab=c1_t_medium}
C {lab_pin.sym} 580 20 0 0 {name=l15 sig_type=std_logic lab=c1_b_medium}
C {lab_pin.sym} 1020 -20 0 1 {name=l16 sig_type=std_logic lab=c2_t_medium}
C {lab_pin.sym} 1020 20 0 1 {name=l17 sig_type=std_logic lab=c2_b_medium}
C {gnd.sym} 800 120 0 0 {name=l18 lab=0}
C {vsource.sym} 620 360 0 0 {name=VC1_T_medium value=0 savecurrent=false}
C {lab_pin.sym} 620 300 0 0 {name=l19 sig_type=std_logic lab=c1_t_medium}
C {gnd.sym} 620 420 0 0 {name=l20 lab=0}
C {vsource.sym} 720 360 0 0 {name=VC1_B_medium value=0 savecurrent=false}
C {lab_pin.sym} 720 300 0 0 {name=l21 sig_type=std_logic lab=c1_b_medium}
C {gnd.sym} 720 420 0 0 {name=l22 lab=0}
C {vsource.sym} 820 360 0 0 {name=VC2_T_medium value=0 savecurrent=false}
C {lab_pin.sym} 820 300 0 0 {name=l23 sig_type=std_logic lab=c2_t_medium}
C {gnd.sym} 820 420 0 0 {name=l24 lab=0}
C {vsource.sym} 920 360 0 0 {name=VC2_B_medium value=0 savecurrent=false}
C {lab_pin.sym} 920 300 0 0 {name=l25 sig_type=std_logic lab=c2_b_medium}
C {gnd.sym} 920 420 0 0 {name=l26 lab=0}
C {mim_array_large.sym} 1700 0 0 0 {name=X_large}
C {lab_pin.sym} 1480 -60 0 0 {name=l27 sig_type=std_logic lab=c1p_t_large}
C {lab_pin.sym} 1480 -20 0 0 {name=l28 sig_type=std_logic lab=c1p_b_large}
C {lab_pin.sym} 1480 20 0 0 {name=l29 sig_type=std_logic lab=c2p_t_large}
C {lab_pin.sym} 1480 60 0 0 {name=l30 sig_type=std_logic lab=c2p_b_large}
C {lab_pin.sym} 1920 -60 0 1 {name=l31 sig_type=std_logic lab=c1n_t_large}
C {lab_pin.sym} 1920 -20 0 1 {name=l32 sig_type=std_logic lab=c1n_b_large}
C {lab_pin.sym} 1920 20 0 1 {name=l33 sig_type=std_logic lab=c2n_t_large}
C {lab_pin.sym} 1920 60 0 1 {name=l34 sig_type=std_logic lab=c2n_b_large}
C {gnd.sym} 1700 160 0 0 {name=l35 lab=0}
C {vsource.sym} 1340 360 0 0 {name=VC1P_T_large value=0 savecurrent=false}
C {lab_pin.sym} 1340 300 0 0 {name=l36 sig_type=std_logic lab=c1p_t_large}
C {gnd.sym} 1340 420 0 0 {name=l37 lab=0}
C {vsource.sym} 1440 360 0 0 {name=VC1P_B_large value=0 savecurrent=false}
C {lab_pin.sym} 1440 300 0 0 {name=l38 sig_type=std_logic lab=c1p_b_large}
C {gnd.sym} 1440 420 0 0 {name=l39 lab=0}
C {vsource.sym} 1540 360 0 0 {name=VC2P_T_large value=0 savecurrent=false}
C {lab_pin.sym} 1540 300 0 0 {name=l40 sig_type=std_logic lab=c2p_t_large}
C {gnd.sym} 1540 420 0 0 {name=l41 lab=0}
C {vsource.sym} 1640 360 0 0 {name=VC2P_B_large value=0 savecurrent=false}
C {lab_pin.sym} 1640 300 0 0 {name=l42 sig_type=std_logic lab=c2p_b_large}
C {gnd.sym} 1640 420 0 0 {name=l43 lab=0}
C {vsource.sym} 1740 360 0 0 {name=VC1N_T_large value=0 savecurrent=false}
C {lab_pin.sym} 1740 300 0 0 {name=l44 sig_type=std_logic lab=c1n_t_large}
C {gnd.sym} 1740 420 0 0 {name=l45 lab=0}
C {vsource.sym} 1840 360 0 0 {name=VC1N_B_large value=0 savecurrent=false}
C {lab_pin.sym} 1840 300 0 0 {name=l46 sig_type=std_logic lab=c1n_b_large}
C {gnd.sym} 1840 420 0 0 {name=l47 lab=0}
C {vsource.sym} 1940 360 0 0 {name=VC2N_T_large value=0 savecurrent=false}
C {lab_pin.sym} 1940 300 0 0 {name=l48 sig_type=std_logic lab=c2n_t_large}
C {gnd.sym} 1940 420 0 0 {name=l49 lab=0}
C {vsource.sym} 2040 360 0 0 {name=VC2N_B_large value=0 savecurrent=false}
C {lab_pin.sym} 2040 300 0 0 {name=l50 sig_type=std_logic lab=c2n_b_large}
C {gnd.sym} 2040 420 0 0 {name=l51 lab=0}
C {code_shown.sym} -400 560 0 0 {name=commands only_toplevel=false value=".lib cornerCAP.lib cap_typ

* drawn sizes in um
.param unit_w=25.8 unit_l=25.8 fraction_l=24.34 half_l=12.17

* drawn plate area of each capacitor in units
.csparam units_ca_small=2
.csparam units_cb_small=2
.csparam units_c1_medium=\{6 + 2*half_l/unit_l\}
.csparam units_c2_medium=1
.csparam units_c1p_large=\{6 + fraction_l/unit_l\}
.csparam units_c2p_large=1
.csparam units_c1n_large=\{6 + fraction_l/unit_l\}
.csparam units_c2n_large=1

* drawn ratios, fixed here so that a unit lost from both schematic and layout still shows
.csparam ratio_drawn_small=1
.csparam ratio_drawn_medium=\{(6 + 2*half_l/unit_l)/1\}
.csparam ratio_drawn_large=\{(6 + fraction_l/unit_l)/1\}

* kit values from the cap_cmim area and edge terms at this corner
.param edge_kit=40e-18
.param unit_kit=\{cap_carea*unit_w*unit_l + edge_kit*2*(unit_w + unit_l)\}
.param fraction_kit=\{cap_carea*unit_w*fraction_l + edge_kit*2*(unit_w + fraction_l)\}
.param half_kit=\{cap_carea*unit_w*half_l + edge_kit*2*(unit_w + half_l)\}
.csparam kit_ca_small=\{2*unit_kit\}
.csparam kit_cb_small=\{2*unit_kit\}
.csparam kit_c1_medium=\{6*unit_kit + 2*half_kit\}
.csparam kit_c2_medium=\{unit_kit\}
.csparam kit_c1p_large=\{6*unit_kit + fraction_kit\}
.csparam kit_c2p_large=\{unit_kit\}
.csparam kit_c1n_large=\{6*unit_kit + fraction_kit\}
.csparam kit_c2n_large=\{unit_kit\}

.control
set noaskquit
set freq = 100e3

* capacitors in port order
set caps = ( ca cb c1 c2 c1p c2p c1n c2n )
set sizes = ( small small medium medium large large large large )
set places = ( 1 2 1 2 1 2 3 4 )

* drive each top plate and then its bottom plate, every other port at AC ground
foreach k 1 2 3 4 5 6 7 8
  set cap = $caps[$k]
  set size = $sizes[$k]
  alter v\{$cap\}_t_\{$size\} ac = 1
  ac lin 1 $freq $freq
  let coupling = imag(i(v\{$cap\}_b_\{$size\}))/(2*pi*$freq)
  set top = $curplot
  alter v\{$cap\}_t_\{$size\} ac = 0

  alter v\{$cap\}_b_\{$size\} ac = 1
  ac lin 1 $freq $freq
  let total = -imag(i(v\{$cap\}_b_\{$size\}))/(2*pi*$freq)
  set bottom = $curplot
  alter v\{$cap\}_b_\{$size\} ac = 0

* keep results in the const plot, which every later plot can read
  setplot const
  let \{$cap\}_pf_\{$size\} = \{$top\}.coupling*1e12
  let \{$cap\}_kit_pct_\{$size\} = 100*(\{$top\}.coupling/kit_\{$cap\}_\{$size\} - 1)
  let cbot_ff_\{$cap\}_\{$size\} = (\{$bottom\}.total - \{$top\}.coupling)*1e15/units_\{$cap\}_\{$size\}
end

* ratio errors against the drawn ratios
let ratio_err_pct_small = 100*(ca_pf_small/cb_pf_small/ratio_drawn_small - 1)
let ratio_err_pct_medium = 100*(c1_pf_medium/c2_pf_medium/ratio_drawn_medium - 1)
let ratio_err_pct_large_p = 100*(c1p_pf_large/c2p_pf_large/ratio_drawn_large - 1)
let ratio_err_pct_large_n = 100*(c1n_pf_large/c2n_pf_large/ratio_drawn_large - 1)
let pn_match_pct_large = 100*((c1p_pf_large/c2p_pf_large)/(c1n_pf_large/c2n_pf_large) - 1)

* largest bottom plate of each array, and its place in port order
foreach k 1 2 3 4 5 6 7 8
  set cap = $caps[$k]
  set size = $sizes[$k]
  set place = $places[$k]
  if $place = 1
    let cbot_ff_\{$size\} = cbot_ff_\{$cap\}_\{$size\}
    let cbot_worst_\{$size\} = 1
  end
  let candidate = cbot_ff_\{$cap\}_\{$size\}
  let largest = cbot_ff_\{$size\}
  if candidate > largest
    let cbot_ff_\{$size\} = candidate
    let cbot_worst_\{$size\} = $place
  end
end

* print the figures
foreach k 1 2 3 4 5 6 7 8
  set cap = $caps[$k]
  set size = $sizes[$k]
  print \{$cap\}_pf_\{$size\}
  print \{$cap\}_kit_pct_\{$size\}
  print cbot_ff_\{$cap\}_\{$size\}
end
foreach name ratio_err_pct_small ratio_err_pct_medium ratio_err_pct_large_p ratio_err_pct_large_n pn_match_pct_large
  print $name
end
foreach size small medium large
  print cbot_ff_\{$size\}
  print cbot_worst_\{$size\}
end
quit
.endc"}
