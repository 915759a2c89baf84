v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=REF dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MR dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=DA dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=MA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=DB dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=MB dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=CG dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=S dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {REF} -95 -40 0 0 0.2 0.2 {vcenter=true}
T {MR} -95 0 0 0 0.2 0.2 {vcenter=true}
T {CG} -95 40 0 0 0.2 0.2 {vcenter=true}
T {DA} 95 -60 0 1 0.2 0.2 {vcenter=true}
T {MA} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {DB} 95 20 0 1 0.2 0.2 {vcenter=true}
T {MB} 95 60 0 1 0.2 0.2 {vcenter=true}
T {S} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 95 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -105 2 1 0.2 0.2 {}
