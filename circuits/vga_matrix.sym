v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=x_a dir=inout}
T {x_a} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=x_b dir=inout}
T {x_b} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=out_p dir=inout}
T {out_p} -75 35 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=out_n dir=inout}
T {out_n} -75 55 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vb_mx dir=inout}
T {vb_mx} -75 75 0 0 0.15 0.15 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=off0 dir=inout}
T {off0} -75 95 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=off1 dir=inout}
T {off1} -75 115 0 0 0.15 0.15 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=off2 dir=inout}
T {off2} -75 135 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=off3 dir=inout}
T {off3} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=off4 dir=inout}
T {off4} 75 15 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=off5 dir=inout}
T {off5} 75 35 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=off6 dir=inout}
T {off6} 75 55 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=off7 dir=inout}
T {off7} 75 75 0 1 0.15 0.15 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=off8 dir=inout}
T {off8} 75 95 0 1 0.15 0.15 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=vcc dir=inout}
T {vcc} 75 115 0 1 0.15 0.15 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=gnd dir=inout}
T {gnd} 75 135 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
