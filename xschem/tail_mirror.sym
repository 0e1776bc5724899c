v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 -80 120 80 120 {}
L 4 -80 -200 -80 120 {}
L 4 80 -200 80 120 {}
L 4 -100 -80 -80 -80 {}
L 4 80 0 100 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 0 -220 0 -200 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=TAIL dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TE1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TE0 dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=CB1 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=CB0 dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IBIAS} -75 -87 0 0 0.2 0.2 {}
T {TAIL} 75 -7 0 1 0.2 0.2 {}
T {A} -75 -47 0 0 0.2 0.2 {}
T {B} -75 -7 0 0 0.2 0.2 {}
T {TE1} -75 33 0 0 0.2 0.2 {}
T {TE0} -75 73 0 0 0.2 0.2 {}
T {CB1} -75 -167 0 0 0.2 0.2 {}
T {CB0} -75 -127 0 0 0.2 0.2 {}
T {VDD} 0 -195 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 101 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 -220 0 1 0.2 0.2 {}
T {@name} -80 -220 0 0 0.2 0.2 {}
