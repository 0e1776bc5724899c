v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -480 80 -480 {}
L 4 -80 480 80 480 {}
L 4 -80 -480 -80 480 {}
L 4 80 -480 80 480 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -500 0 -480 {}
L 4 0 480 0 500 {}
B 5 97.5 -22.5 102.5 -17.5 {name=TP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=TN dir=inout}
B 5 -102.5 -462.5 -97.5 -457.5 {name=CB1 dir=in}
L 4 -100 -460 -80 -460 {}
B 5 -102.5 -442.5 -97.5 -437.5 {name=CB0 dir=in}
L 4 -100 -440 -80 -440 {}
B 5 -102.5 -422.5 -97.5 -417.5 {name=FE20 dir=in}
L 4 -100 -420 -80 -420 {}
B 5 -102.5 -402.5 -97.5 -397.5 {name=FE19 dir=in}
L 4 -100 -400 -80 -400 {}
B 5 -102.5 -382.5 -97.5 -377.5 {name=FE18 dir=in}
L 4 -100 -380 -80 -380 {}
B 5 -102.5 -362.5 -97.5 -357.5 {name=FE17 dir=in}
L 4 -100 -360 -80 -360 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=FE16 dir=in}
L 4 -100 -340 -80 -340 {}
B 5 -102.5 -322.5 -97.5 -317.5 {name=FE15 dir=in}
L 4 -100 -320 -80 -320 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=FE14 dir=in}
L 4 -100 -300 -80 -300 {}
B 5 -102.5 -282.5 -97.5 -277.5 {name=FE13 dir=in}
L 4 -100 -280 -80 -280 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=FE12 dir=in}
L 4 -100 -260 -80 -260 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=FE11 dir=in}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=FE10 dir=in}
L 4 -100 -220 -80 -220 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=FE9 dir=in}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=FE8 dir=in}
L 4 -100 -180 -80 -180 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=FE7 dir=in}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=FE6 dir=in}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=FE5 dir=in}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=FE4 dir=in}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=FE3 dir=in}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=FE2 dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=FE1 dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=FE0 dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -2.5 -502.5 2.5 -497.5 {name=VDD dir=inout}
B 5 -2.5 497.5 2.5 502.5 {name=VSS dir=inout}
T {CB1} -75 -467 0 0 0.2 0.2 {}
T {CB0} -75 -447 0 0 0.2 0.2 {}
T {FE20} -75 -427 0 0 0.2 0.2 {}
T {FE19} -75 -407 0 0 0.2 0.2 {}
T {FE18} -75 -387 0 0 0.2 0.2 {}
T {FE17} -75 -367 0 0 0.2 0.2 {}
T {FE16} -75 -347 0 0 0.2 0.2 {}
T {FE15} -75 -327 0 0 0.2 0.2 {}
T {FE14} -75 -307 0 0 0.2 0.2 {}
T {FE13} -75 -287 0 0 0.2 0.2 {}
T {FE12} -75 -267 0 0 0.2 0.2 {}
T {FE11} -75 -247 0 0 0.2 0.2 {}
T {FE10} -75 -227 0 0 0.2 0.2 {}
T {FE9} -75 -207 0 0 0.2 0.2 {}
T {FE8} -75 -187 0 0 0.2 0.2 {}
T {FE7} -75 -167 0 0 0.2 0.2 {}
T {FE6} -75 -147 0 0 0.2 0.2 {}
T {FE5} -75 -127 0 0 0.2 0.2 {}
T {FE4} -75 -107 0 0 0.2 0.2 {}
T {FE3} -75 -87 0 0 0.2 0.2 {}
T {FE2} -75 -67 0 0 0.2 0.2 {}
T {FE1} -75 -47 0 0 0.2 0.2 {}
T {FE0} -75 -27 0 0 0.2 0.2 {}
T {TP} 75 -27 0 1 0.2 0.2 {}
T {TN} 75 13 0 1 0.2 0.2 {}
T {VDD} 0 -475 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 461 0 0 0.2 0.2 {hcenter=true}
T {@symname} 80 -500 0 1 0.2 0.2 {}
T {@name} -80 -500 0 0 0.2 0.2 {}
