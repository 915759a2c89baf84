v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -80 0 {lab=GA}
N 180 0 120 0 {lab=GB}
N 20 -30 20 -90 {lab=DA}
N 220 -30 220 -90 {lab=DB}
N 20 30 20 90 {lab=S}
N 220 30 220 90 {lab=S}
N 20 90 220 90 {lab=S}
N 20 0 60 0 {lab=VSS}
N 220 0 260 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB
l=1u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 60 0 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {ipin.sym} -80 0 0 0 {name=p1 lab=GA}
C {ipin.sym} 120 0 0 0 {name=p2 lab=GB}
C {iopin.sym} 20 -90 3 0 {name=p3 lab=DA}
C {iopin.sym} 220 -90 3 0 {name=p4 lab=DB}
C {iopin.sym} 120 90 1 0 {name=p5 lab=S}
C {iopin.sym} 260 0 0 0 {name=p6 lab=VSS}
