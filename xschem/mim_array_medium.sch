v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {lab=C1_T}
N 0 30 0 100 {lab=C1_B}
N 160 -100 160 -30 {lab=C1_T}
N 160 30 160 100 {lab=C1_B}
N 0 -100 160 -100 {lab=C1_T}
N 0 100 160 100 {lab=C1_B}
N 400 -100 400 -30 {lab=C2_T}
N 400 30 400 100 {lab=C2_B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1F
model=cap_cmim
w=25.8u
l=12.17u
m=2
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=C1_T}
C {iopin.sym} 0 100 1 0 {name=p2 lab=C1_B}
C {iopin.sym} 400 -100 3 0 {name=p3 lab=C2_T}
C {iopin.sym} 400 100 1 0 {name=p4 lab=C2_B}
C {ipin.sym} -120 200 0 0 {name=p5 lab=VSS}
