v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -80 -60 -80 {lab=CG}
N 20 -80 60 -80 {lab=VSS}
N -20 80 -60 80 {lab=REF}
N 20 80 60 80 {lab=VSS}
N 20 -140 20 -110 {lab=REF}
N 20 -50 20 50 {lab=MR}
N 20 110 20 140 {lab=S}
N 220 -80 180 -80 {lab=CG}
N 260 -80 300 -80 {lab=VSS}
N 220 80 180 80 {lab=REF}
N 260 80 300 80 {lab=VSS}
N 260 -140 260 -110 {lab=DA}
N 260 -50 260 50 {lab=MA}
N 260 110 260 140 {lab=S}
N 460 -80 420 -80 {lab=CG}
N 500 -80 540 -80 {lab=VSS}
N 460 80 420 80 {lab=REF}
N 500 80 540 80 {lab=VSS}
N 500 -140 500 -110 {lab=DB}
N 500 -50 500 50 {lab=MB}
N 500 110 500 140 {lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=MR_cascode
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -80 0 0 {name=l1 sig_type=std_logic lab=CG}
C {lab_pin.sym} 60 -80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MR_bottom
l=10u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 80 0 0 {name=l3 sig_type=std_logic lab=REF}
C {lab_pin.sym} 60 80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -140 0 1 {name=l5 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=MR}
C {lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -80 0 0 {name=MA_cascode
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -80 0 0 {name=l8 sig_type=std_logic lab=CG}
C {lab_pin.sym} 300 -80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 80 0 0 {name=MA_bottom
l=10u
w=15u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 80 0 0 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 80 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -140 0 1 {name=l12 sig_type=std_logic lab=DA}
C {lab_pin.sym} 260 0 0 1 {name=l13 sig_type=std_logic lab=MA}
C {lab_pin.sym} 260 140 0 1 {name=l14 sig_type=std_logic lab=S}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -80 0 0 {name=MB_cascode
l=1u
w=10u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 0 {name=l15 sig_type=std_logic lab=CG}
C {lab_pin.sym} 540 -80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 80 0 0 {name=MB_bottom
l=10u
w=15u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 80 0 0 {name=l17 sig_type=std_logic lab=REF}
C {lab_pin.sym} 540 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -140 0 1 {name=l19 sig_type=std_logic lab=DB}
C {lab_pin.sym} 500 0 0 1 {name=l20 sig_type=std_logic lab=MB}
C {lab_pin.sym} 500 140 0 1 {name=l21 sig_type=std_logic lab=S}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=MR}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=DA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=MA}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=DB}
C {iopin.sym} -300 0 0 0 {name=p6 lab=MB}
C {ipin.sym} -300 40 0 0 {name=p7 lab=CG}
C {iopin.sym} -300 80 0 0 {name=p8 lab=S}
C {iopin.sym} -300 120 0 0 {name=p9 lab=VSS}
