v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 360 -60 480 {lab=VC}
N -60 0 -20 0 {lab=VC}
N -60 120 -20 120 {lab=VC}
N -60 240 -20 240 {lab=VC}
N -60 360 -20 360 {lab=VC}
N -60 480 -20 480 {lab=VC}
N -120 240 -60 240 {lab=VC}
N 20 -70 20 -30 {lab=A}
N 20 510 20 550 {lab=B}
N 20 30 20 90 {lab=n1}
N 20 150 20 210 {lab=n2}
N 20 270 20 330 {lab=n3}
N 20 390 20 450 {lab=n4}
N 20 0 80 0 {lab=VSS}
N 20 120 80 120 {lab=VSS}
N 20 240 80 240 {lab=VSS}
N 20 360 80 360 {lab=VSS}
N 20 480 80 480 {lab=VSS}
N -60 0 -60 120 {lab=VC}
N -60 120 -60 240 {lab=VC}
N -60 240 -60 360 {lab=VC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=M2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=M3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=M4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M5
l=2u
w=2u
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
C {lab_pin.sym} 20 60 0 0 {name=p6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 180 0 0 {name=p7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 300 0 0 {name=p8 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 420 0 0 {name=p9 sig_type=std_logic lab=n4}
C {iopin.sym} 20 -70 3 0 {name=p11 lab=A}
C {iopin.sym} 20 550 1 0 {name=p12 lab=B}
C {ipin.sym} -120 240 0 0 {name=p13 lab=VC}
C {ipin.sym} -120 550 0 0 {name=p14 lab=VSS}
