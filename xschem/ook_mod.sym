v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DATA dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PCLK dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=A dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=B dir=out}
B 5 97.5 17.5 102.5 22.5 {name=K dir=out}
B 5 97.5 57.5 102.5 62.5 {name=KB dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {DATA} -75 -27 0 0 0.2 0.2 {}
T {PCLK} -75 13 0 0 0.2 0.2 {}
T {A} 75 -67 0 1 0.2 0.2 {}
T {B} 75 -27 0 1 0.2 0.2 {}
T {K} 75 13 0 1 0.2 0.2 {}
T {KB} 75 53 0 1 0.2 0.2 {}
T {VDD} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 81 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 -120 0 1 0.2 0.2 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
