v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -100 0 -30 {lab=C1P_T}
N 0 30 0 100 {lab=C1P_B}
N 160 -100 160 -30 {lab=C1P_T}
N 160 30 160 100 {lab=C1P_B}
N 0 -100 160 -100 {lab=C1P_T}
N 0 100 160 100 {lab=C1P_B}
N 400 -100 400 -30 {lab=C2P_T}
N 400 30 400 100 {lab=C2P_B}
N 640 -100 640 -30 {lab=C1N_T}
N 640 30 640 100 {lab=C1N_B}
N 800 -100 800 -30 {lab=C1N_T}
N 800 30 800 100 {lab=C1N_B}
N 640 -100 800 -100 {lab=C1N_T}
N 640 100 800 100 {lab=C1N_B}
N 1040 -100 1040 -30 {lab=C2N_T}
N 1040 30 1040 100 {lab=C2N_B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1P
model=cap_cmim
w=25.8u
l=25.8u
m=6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=C1PF
model=cap_cmim
w=25.8u
l=24.34u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2P
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C1N
model=cap_cmim
w=25.8u
l=25.8u
m=6
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1NF
model=cap_cmim
w=25.8u
l=24.34u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C2N
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {iopin.sym} 0 -100 3 0 {name=p1 lab=C1P_T}
C {iopin.sym} 0 100 1 0 {name=p2 lab=C1P_B}
C {iopin.sym} 400 -100 3 0 {name=p3 lab=C2P_T}
C {iopin.sym} 400 100 1 0 {name=p4 lab=C2P_B}
C {iopin.sym} 640 -100 3 0 {name=p5 lab=C1N_T}
C {iopin.sym} 640 100 1 0 {name=p6 lab=C1N_B}
C {iopin.sym} 1040 -100 3 0 {name=p7 lab=C2N_T}
C {iopin.sym} 1040 100 1 0 {name=p8 lab=C2N_B}
C {ipin.sym} -120 200 0 0 {name=p9 lab=VSS}
