v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 140 -20 160 -20 {}
L 4 140 20 160 20 {}
L 4 0 60 0 80 {}
L 4 -140 -60 140 -60 {}
L 4 140 -60 140 60 {}
L 4 -140 60 140 60 {}
L 4 -140 -60 -140 60 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=CA_T dir=inout}
B 5 -162.5 17.5 -157.5 22.5 {name=CA_B dir=inout}
B 5 157.5 -22.5 162.5 -17.5 {name=CB_T dir=inout}
B 5 157.5 17.5 162.5 22.5 {name=CB_B dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=in}
T {CA_T} -135 -20 0 0 0.2 0.2 {vcenter=true}
T {CA_B} -135 20 0 0 0.2 0.2 {vcenter=true}
T {CB_T} 135 -20 0 1 0.2 0.2 {vcenter=true}
T {CB_B} 135 20 0 1 0.2 0.2 {vcenter=true}
T {VSS} 0 55 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 -50 0 0 0.2 0.2 {hcenter=true}
T {@name} -140 -65 2 1 0.2 0.2 {}
