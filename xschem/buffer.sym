v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=FB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=IBIAS dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {OUT} 95 0 0 1 0.2 0.2 {vcenter=true}
T {FB} 95 20 0 1 0.2 0.2 {vcenter=true}
T {IBIAS} -95 20 0 0 0.2 0.2 {vcenter=true}
T {VDD} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -45 2 1 0.2 0.2 {}
