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
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=REF dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MR dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=DA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=MA dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=CG dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=S dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=NW dir=inout}
T {REF} -95 -40 0 0 0.2 0.2 {vcenter=true}
T {MR} -95 0 0 0 0.2 0.2 {vcenter=true}
T {CG} -95 40 0 0 0.2 0.2 {vcenter=true}
T {DA} 95 -20 0 1 0.2 0.2 {vcenter=true}
T {MA} 95 20 0 1 0.2 0.2 {vcenter=true}
T {S} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {NW} 0 75 2 1 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} -100 -85 2 1 0.2 0.2 {}
