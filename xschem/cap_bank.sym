v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 97.5 -22.5 102.5 -17.5 {name=TP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=TN dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CB1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=CB0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=FE8 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=FE7 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=FE6 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=FE5 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=FE4 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=FE3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=FE2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=FE1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=FE0 dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {TP} 75 -27 0 1 0.2 0.2 {}
T {TN} 75 13 0 1 0.2 0.2 {}
T {CB1} -75 -107 0 0 0.2 0.2 {}
T {CB0} -75 -87 0 0 0.2 0.2 {}
T {FE8} -75 -67 0 0 0.2 0.2 {}
T {FE7} -75 -47 0 0 0.2 0.2 {}
T {FE6} -75 -27 0 0 0.2 0.2 {}
T {FE5} -75 -7 0 0 0.2 0.2 {}
T {FE4} -75 13 0 0 0.2 0.2 {}
T {FE3} -75 33 0 0 0.2 0.2 {}
T {FE2} -75 53 0 0 0.2 0.2 {}
T {FE1} -75 73 0 0 0.2 0.2 {}
T {FE0} -75 93 0 0 0.2 0.2 {}
T {VDD} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 121 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 -160 0 1 0.2 0.2 {}
T {@name} -80 -160 0 0 0.2 0.2 {}
