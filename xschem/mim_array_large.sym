v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 60 -140 60 {}
L 4 140 -60 160 -60 {}
L 4 140 -20 160 -20 {}
L 4 140 20 160 20 {}
L 4 140 60 160 60 {}
L 4 0 100 0 120 {}
L 4 -140 -100 140 -100 {}
L 4 140 -100 140 100 {}
L 4 -140 100 140 100 {}
L 4 -140 -100 -140 100 {}
B 5 -162.5 -62.5 -157.5 -57.5 {name=C1P_T dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=C1P_B dir=inout}
B 5 -162.5 17.5 -157.5 22.5 {name=C2P_T dir=inout}
B 5 -162.5 57.5 -157.5 62.5 {name=C2P_B dir=inout}
B 5 157.5 -62.5 162.5 -57.5 {name=C1N_T dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=C1N_B dir=inout}
B 5 157.5 17.5 162.5 22.5 {name=C2N_T dir=inout}
B 5 157.5 57.5 162.5 62.5 {name=C2N_B dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=in}
T {C1P_T} -135 -60 0 0 0.2 0.2 {vcenter=true}
T {C1P_B} -135 -20 0 0 0.2 0.2 {vcenter=true}
T {C2P_T} -135 20 0 0 0.2 0.2 {vcenter=true}
T {C2P_B} -135 60 0 0 0.2 0.2 {vcenter=true}
T {C1N_T} 135 -60 0 1 0.2 0.2 {vcenter=true}
T {C1N_B} 135 -20 0 1 0.2 0.2 {vcenter=true}
T {C2N_T} 135 20 0 1 0.2 0.2 {vcenter=true}
T {C2N_B} 135 60 0 1 0.2 0.2 {vcenter=true}
T {VSS} 0 95 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} -140 -105 2 1 0.2 0.2 {}
