v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -70 20 -30 {lab=D}
N 20 70 20 30 {lab=S}
N -80 0 -20 0 {lab=G}
N 20 0 80 0 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 20 -70 3 0 {name=p1 lab=D}
C {ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 70 1 0 {name=p3 lab=S}
C {iopin.sym} 80 0 0 0 {name=p4 lab=VSS}
