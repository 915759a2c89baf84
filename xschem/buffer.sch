v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -60 0 {lab=IN}
N 20 30 20 60 {lab=fold_in}
N 20 -30 20 -60 {lab=tail}
N 20 0 60 0 {lab=tail}
N 380 0 340 0 {lab=FB}
N 420 30 420 60 {lab=fold_fb}
N 420 -30 420 -60 {lab=tail}
N 420 0 460 0 {lab=tail}
N 780 0 740 0 {lab=IBIAS}
N 820 30 820 60 {lab=tail}
N 820 -30 820 -60 {lab=VDD}
N 820 0 860 0 {lab=VDD}
N 1180 0 1140 0 {lab=bias_n}
N 1220 -30 1220 -60 {lab=fold_in}
N 1220 30 1220 60 {lab=VSS}
N 1220 0 1260 0 {lab=VSS}
N 1580 0 1540 0 {lab=bias_n}
N 1620 -30 1620 -60 {lab=fold_fb}
N 1620 30 1620 60 {lab=VSS}
N 1620 0 1660 0 {lab=VSS}
N 1980 0 1940 0 {lab=cas_n}
N 2020 -30 2020 -60 {lab=mirror}
N 2020 30 2020 60 {lab=fold_in}
N 2020 0 2060 0 {lab=VSS}
N -20 240 -60 240 {lab=cas_n}
N 20 210 20 180 {lab=high_z}
N 20 270 20 300 {lab=fold_fb}
N 20 240 60 240 {lab=VSS}
N 380 240 340 240 {lab=mirror}
N 420 270 420 300 {lab=load_in}
N 420 210 420 180 {lab=VDD}
N 420 240 460 240 {lab=VDD}
N 780 240 740 240 {lab=mirror}
N 820 270 820 300 {lab=load_fb}
N 820 210 820 180 {lab=VDD}
N 820 240 860 240 {lab=VDD}
N 1180 240 1140 240 {lab=cas_p}
N 1220 270 1220 300 {lab=mirror}
N 1220 210 1220 180 {lab=load_in}
N 1220 240 1260 240 {lab=VDD}
N 1580 240 1540 240 {lab=cas_p}
N 1620 270 1620 300 {lab=high_z}
N 1620 210 1620 180 {lab=load_fb}
N 1620 240 1660 240 {lab=VDD}
N 1980 240 1940 240 {lab=high_z}
N 2020 210 2020 180 {lab=VSS}
N 2020 270 2020 300 {lab=VSS}
N 2020 240 2060 240 {lab=VSS}
N -20 480 -60 480 {lab=high_z}
N 20 450 20 420 {lab=VDD}
N 20 510 20 540 {lab=OUT}
N 20 480 60 480 {lab=VSS}
N 380 480 340 480 {lab=bias_n}
N 420 450 420 420 {lab=OUT}
N 420 510 420 540 {lab=VSS}
N 420 480 460 480 {lab=VSS}
N 780 480 740 480 {lab=IBIAS}
N 820 510 820 540 {lab=IBIAS}
N 820 450 820 420 {lab=VDD}
N 820 480 860 480 {lab=VDD}
N 1180 480 1140 480 {lab=IBIAS}
N 1220 510 1220 540 {lab=bias_n}
N 1220 450 1220 420 {lab=VDD}
N 1220 480 1260 480 {lab=VDD}
N 1580 480 1540 480 {lab=bias_n}
N 1620 450 1620 420 {lab=bias_n_low}
N 1620 510 1620 540 {lab=VSS}
N 1620 480 1660 480 {lab=VSS}
N 1980 480 1940 480 {lab=cas_n}
N 2020 450 2020 420 {lab=bias_n}
N 2020 510 2020 540 {lab=bias_n_low}
N 2020 480 2060 480 {lab=VSS}
N -20 720 -60 720 {lab=IBIAS}
N 20 750 20 780 {lab=cas_n}
N 20 690 20 660 {lab=VDD}
N 20 720 60 720 {lab=VDD}
N 380 720 340 720 {lab=cas_n}
N 420 690 420 660 {lab=cas_n}
N 420 750 420 780 {lab=cas_n_low}
N 420 720 460 720 {lab=VSS}
N 780 720 740 720 {lab=cas_n_low}
N 820 690 820 660 {lab=cas_n_low}
N 820 750 820 780 {lab=VSS}
N 820 720 860 720 {lab=VSS}
N 1180 720 1140 720 {lab=bias_n}
N 1220 690 1220 660 {lab=cas_p}
N 1220 750 1220 780 {lab=VSS}
N 1220 720 1260 720 {lab=VSS}
N 1580 720 1540 720 {lab=cas_p}
N 1620 750 1620 780 {lab=cas_p}
N 1620 690 1620 660 {lab=VDD}
N 1620 720 1660 720 {lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=fold_in}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mpair_in
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 60 0 1 {name=l6 sig_type=std_logic lab=fold_fb}
C {lab_pin.sym} 420 -60 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mpair_fb
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 60 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -60 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Mtail
l=20u
w=14u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 0 0 0 {name=l13 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 -60 0 1 {name=l14 sig_type=std_logic lab=fold_in}
C {lab_pin.sym} 1220 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Msink_in
l=10u
w=15u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 0 0 0 {name=l17 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1620 -60 0 1 {name=l18 sig_type=std_logic lab=fold_fb}
C {lab_pin.sym} 1620 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=Msink_fb
l=10u
w=15u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 0 0 0 {name=l21 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 2020 -60 0 1 {name=l22 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2020 60 0 1 {name=l23 sig_type=std_logic lab=fold_in}
C {lab_pin.sym} 2060 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=Mcasn_in
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 240 0 0 {name=l25 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 20 180 0 1 {name=l26 sig_type=std_logic lab=high_z}
C {lab_pin.sym} 20 300 0 1 {name=l27 sig_type=std_logic lab=fold_fb}
C {lab_pin.sym} 60 240 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=Mcasn_fb
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 240 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 300 0 1 {name=l30 sig_type=std_logic lab=load_in}
C {lab_pin.sym} 420 180 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 240 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 240 0 0 {name=Mload_in
l=20u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 240 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 300 0 1 {name=l34 sig_type=std_logic lab=load_fb}
C {lab_pin.sym} 820 180 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 240 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=Mload_fb
l=20u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 240 0 0 {name=l37 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 1220 300 0 1 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 180 0 1 {name=l39 sig_type=std_logic lab=load_in}
C {lab_pin.sym} 1260 240 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 240 0 0 {name=Mcasp_in
l=1u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 240 0 0 {name=l41 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 1620 300 0 1 {name=l42 sig_type=std_logic lab=high_z}
C {lab_pin.sym} 1620 180 0 1 {name=l43 sig_type=std_logic lab=load_fb}
C {lab_pin.sym} 1660 240 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=Mcasp_fb
l=1u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 240 0 0 {name=l45 sig_type=std_logic lab=high_z}
C {lab_pin.sym} 2020 180 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 240 0 0 {name=Mcomp
l=3u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 480 0 0 {name=l49 sig_type=std_logic lab=high_z}
C {lab_pin.sym} 20 420 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 540 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 60 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=Mfollower
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 480 0 0 {name=l53 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 420 420 0 1 {name=l54 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 540 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 480 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=Mfollower_sink
l=10u
w=13.5u
ng=9
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 480 0 0 {name=l57 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 540 0 1 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 820 420 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 480 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 480 0 0 {name=Mbias_in
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 480 0 0 {name=l61 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 540 0 1 {name=l62 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 420 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 480 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=Mbias_n_feed
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 480 0 0 {name=l65 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1620 420 0 1 {name=l66 sig_type=std_logic lab=bias_n_low}
C {lab_pin.sym} 1620 540 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=Mbias_n
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 480 0 0 {name=l69 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 2020 420 0 1 {name=l70 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 2020 540 0 1 {name=l71 sig_type=std_logic lab=bias_n_low}
C {lab_pin.sym} 2060 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 480 0 0 {name=Mbias_n_cas
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 720 0 0 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 780 0 1 {name=l74 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 20 660 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 720 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=Mcas_n_feed
l=20u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 720 0 0 {name=l77 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 420 660 0 1 {name=l78 sig_type=std_logic lab=cas_n}
C {lab_pin.sym} 420 780 0 1 {name=l79 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} 460 720 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=Mcas_n_top
l=1u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 720 0 0 {name=l81 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} 820 660 0 1 {name=l82 sig_type=std_logic lab=cas_n_low}
C {lab_pin.sym} 820 780 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 720 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 720 0 0 {name=Mcas_n_bottom
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 720 0 0 {name=l85 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1220 660 0 1 {name=l86 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 1220 780 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 720 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 720 0 0 {name=Mcas_p_feed
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 720 0 0 {name=l89 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 1620 780 0 1 {name=l90 sig_type=std_logic lab=cas_p}
C {lab_pin.sym} 1620 660 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 720 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 720 0 0 {name=Mcas_p_diode
l=16u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 80 0 0 {name=p6 lab=FB}
C {ipin.sym} -300 120 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 160 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p5 lab=VSS}
