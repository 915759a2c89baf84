v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 0 -20 0 {lab=VC}
N 20 0 80 0 {lab=VSS}
N -60 120 -20 120 {lab=VC}
N 20 120 80 120 {lab=VSS}
N -60 240 -20 240 {lab=VC}
N 20 240 80 240 {lab=VSS}
N -60 360 -20 360 {lab=VC}
N 20 360 80 360 {lab=VSS}
N -60 480 -20 480 {lab=VC}
N 20 480 80 480 {lab=VSS}
N -60 600 -20 600 {lab=VC}
N 20 600 80 600 {lab=VSS}
N -60 720 -20 720 {lab=VC}
N 20 720 80 720 {lab=VSS}
N -60 840 -20 840 {lab=VC}
N 20 840 80 840 {lab=VSS}
N -60 960 -20 960 {lab=VC}
N 20 960 80 960 {lab=VSS}
N -60 1080 -20 1080 {lab=VC}
N 20 1080 80 1080 {lab=VSS}
N -60 1200 -20 1200 {lab=VC}
N 20 1200 80 1200 {lab=VSS}
N -60 1320 -20 1320 {lab=VC}
N 20 1320 80 1320 {lab=VSS}
N -60 0 -60 1320 {lab=VC}
N -120 240 -60 240 {lab=VC}
N 20 -70 20 -30 {lab=A}
N 20 1350 20 1390 {lab=B}
N 20 30 20 90 {lab=n1}
N 20 150 20 210 {lab=n2}
N 20 270 20 330 {lab=n3}
N 20 390 20 450 {lab=n4}
N 20 510 20 570 {lab=n5}
N 20 630 20 690 {lab=n6}
N 20 750 20 810 {lab=n7}
N 20 870 20 930 {lab=n8}
N 20 990 20 1050 {lab=n9}
N 20 1110 20 1170 {lab=n10}
N 20 1230 20 1290 {lab=n11}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M2
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M4
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M5
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M6
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=M7
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M8
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=M9
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=M10
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M11
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=M12
l=10u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 80 0 0 1 {name=p1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=p2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 240 0 1 {name=p3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 360 0 1 {name=p4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 480 0 1 {name=p5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 600 0 1 {name=p6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 720 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 840 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 960 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1080 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1200 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 1320 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=p13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 180 0 0 {name=p14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=p15 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 420 0 0 {name=p16 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 540 0 0 {name=p17 sig_type=std_logic lab=n5}
C {lab_pin.sym} 20 660 0 0 {name=p18 sig_type=std_logic lab=n6}
C {lab_pin.sym} 20 780 0 0 {name=p19 sig_type=std_logic lab=n7}
C {lab_pin.sym} 20 900 0 0 {name=p20 sig_type=std_logic lab=n8}
C {lab_pin.sym} 20 1020 0 0 {name=p21 sig_type=std_logic lab=n9}
C {lab_pin.sym} 20 1140 0 0 {name=p22 sig_type=std_logic lab=n10}
C {lab_pin.sym} 20 1260 0 0 {name=p23 sig_type=std_logic lab=n11}
C {iopin.sym} 20 -70 3 0 {name=p101 lab=A}
C {iopin.sym} 20 1390 1 0 {name=p102 lab=B}
C {ipin.sym} -120 240 0 0 {name=p103 lab=VC}
C {ipin.sym} -120 1390 0 0 {name=p104 lab=VSS}
