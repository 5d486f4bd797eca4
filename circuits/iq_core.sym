v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -280 120 -280 {}
L 4 -120 280 120 280 {}
L 4 -120 -280 -120 280 {}
L 4 120 -280 120 280 {}
B 5 -142.5 -242.5 -137.5 -237.5 {name=b1 dir=inout}
L 7 -140 -240 -120 -240 {}
T {b1} -115 -246 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=b2 dir=inout}
L 7 -140 -200 -120 -200 {}
T {b2} -115 -206 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=c1 dir=inout}
L 7 -140 -160 -120 -160 {}
T {c1} -115 -166 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=c2 dir=inout}
L 7 -140 -120 -120 -120 {}
T {c2} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=e1 dir=inout}
L 7 -140 -80 -120 -80 {}
T {e1} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=e2 dir=inout}
L 7 -140 -40 -120 -40 {}
T {e2} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=e3 dir=inout}
L 7 -140 0 -120 0 {}
T {e3} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=e4 dir=inout}
L 7 -140 40 -120 40 {}
T {e4} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -242.5 142.5 -237.5 {name=c3 dir=inout}
L 7 120 -240 140 -240 {}
T {c3} 115 -246 0 1 0.2 0.2 {}
B 5 137.5 -202.5 142.5 -197.5 {name=c4 dir=inout}
L 7 120 -200 140 -200 {}
T {c4} 115 -206 0 1 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=b3 dir=inout}
L 7 120 -160 140 -160 {}
T {b3} 115 -166 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=b4 dir=inout}
L 7 120 -120 140 -120 {}
T {b4} 115 -126 0 1 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=gnd dir=inout}
L 7 0 280 0 300 {}
T {gnd} -8 255 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -300 0 0 0.2 0.2 {}
