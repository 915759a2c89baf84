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
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=GA dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=GB dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=DA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=DB dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=S dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {GA} -95 -20 0 0 0.2 0.2 {vcenter=true}
T {GB} -95 20 0 0 0.2 0.2 {vcenter=true}
T {DA} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {DB} 95 20 0 1 0.2 0.2 {vcenter=true}
T {S} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 35 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -45 2 1 0.2 0.2 {}
