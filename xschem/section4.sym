v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -160 -40 -140 -40 {}
L 4 -160 40 -140 40 {}
L 4 140 -40 160 -40 {}
L 4 140 40 160 40 {}
L 4 -160 0 -140 0 {}
L 4 -40 100 -40 120 {}
L 4 40 100 40 120 {}
L 4 0 -100 0 -120 {}
L 4 0 100 0 120 {}
L 4 -140 -100 140 -100 {}
L 4 140 -100 140 100 {}
L 4 -140 100 140 100 {}
L 4 -140 -100 -140 100 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=INP dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=INN dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=OUTP dir=out}
B 5 157.5 37.5 162.5 42.5 {name=OUTN dir=out}
B 5 -162.5 -2.5 -157.5 2.5 {name=VC dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=IBIAS_P dir=in}
B 5 37.5 117.5 42.5 122.5 {name=IBIAS_N dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {INP} -135 -40 0 0 0.2 0.2 {vcenter=true}
T {INN} -135 40 0 0 0.2 0.2 {vcenter=true}
T {VC} -135 0 0 0 0.2 0.2 {vcenter=true}
T {OUTP} 135 -40 0 1 0.2 0.2 {vcenter=true}
T {OUTN} 135 40 0 1 0.2 0.2 {vcenter=true}
T {IBIAS_P} -40 95 2 0 0.2 0.2 {hcenter=true}
T {IBIAS_N} 40 95 2 0 0.2 0.2 {hcenter=true}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 95 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -140 -105 2 1 0.2 0.2 {}
