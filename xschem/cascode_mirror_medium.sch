v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -80 -60 -80 {lab=REF}
N 20 -80 60 -80 {lab=NW}
N -20 80 -60 80 {lab=CG}
N 20 80 60 80 {lab=NW}
N 20 -140 20 -110 {lab=S}
N 20 -50 20 50 {lab=MR}
N 20 110 20 140 {lab=REF}
N 220 -80 180 -80 {lab=REF}
N 260 -80 300 -80 {lab=NW}
N 220 80 180 80 {lab=CG}
N 260 80 300 80 {lab=NW}
N 260 -140 260 -110 {lab=S}
N 260 -50 260 50 {lab=MA}
N 260 110 260 140 {lab=DA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MR_bottom
l=20u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -80 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 60 -80 0 1 {name=l2 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=MR_cascode
l=1u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 80 0 0 {name=l3 sig_type=std_logic lab=CG}
C {lab_pin.sym} 60 80 0 1 {name=l4 sig_type=std_logic lab=NW}
C {lab_pin.sym} 20 -140 0 1 {name=l5 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l6 sig_type=std_logic lab=MR}
C {lab_pin.sym} 20 140 0 1 {name=l7 sig_type=std_logic lab=REF}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -80 0 0 {name=MA_bottom
l=20u
w=12u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -80 0 0 {name=l8 sig_type=std_logic lab=REF}
C {lab_pin.sym} 300 -80 0 1 {name=l9 sig_type=std_logic lab=NW}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 80 0 0 {name=MA_cascode
l=1u
w=10u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 80 0 0 {name=l10 sig_type=std_logic lab=CG}
C {lab_pin.sym} 300 80 0 1 {name=l11 sig_type=std_logic lab=NW}
C {lab_pin.sym} 260 -140 0 1 {name=l12 sig_type=std_logic lab=S}
C {lab_pin.sym} 260 0 0 1 {name=l13 sig_type=std_logic lab=MA}
C {lab_pin.sym} 260 140 0 1 {name=l14 sig_type=std_logic lab=DA}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=REF}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=MR}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=DA}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=MA}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=CG}
C {iopin.sym} -300 0 0 0 {name=p6 lab=S}
C {iopin.sym} -300 40 0 0 {name=p7 lab=NW}
