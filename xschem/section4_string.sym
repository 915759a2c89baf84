v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=A dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=B dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VC dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=in}
T {A} -95 0 0 0 0.2 0.2 {vcenter=true}
T {B} 95 0 0 1 0.2 0.2 {vcenter=true}
T {VC} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -45 2 1 0.2 0.2 {}
