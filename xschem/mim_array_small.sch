v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {lab=CA_T}
N 0 30 0 100 {lab=CA_B}
N 240 -100 240 -30 {lab=CB_T}
N 240 30 240 100 {lab=CB_B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA
model=cap_cmim
w=25.8u
l=25.8u
m=2
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CB
model=cap_cmim
w=25.8u
l=25.8u
m=2
spiceprefix=X
}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=CA_T}
C {iopin.sym} 0 100 1 0 {name=p2 lab=CA_B}
C {iopin.sym} 240 -100 3 0 {name=p3 lab=CB_T}
C {iopin.sym} 240 100 1 0 {name=p4 lab=CB_B}
C {ipin.sym} -120 200 0 0 {name=p5 lab=VSS}
