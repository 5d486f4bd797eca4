v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 200 100 200 {}
L 4 -100 -20 -100 200 {}
L 4 100 -20 100 200 {}
T {@symname} -40 -45 0 0 0.3 0.3 {}
T {@name} 110 -45 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=in_p dir=inout}
L 7 -160 0 -100 0 {}
T {in_p} -95 -6 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=in_n dir=inout}
L 7 -160 40 -100 40 {}
T {in_n} -95 34 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=o_p dir=inout}
L 7 100 0 160 0 {}
T {o_p} 95 -6 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=o_n dir=inout}
L 7 100 40 160 40 {}
T {o_n} 95 34 0 1 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=vb_in dir=inout}
L 7 -160 80 -100 80 {}
T {vb_in} -95 74 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=vb_cb dir=inout}
L 7 -160 120 -100 120 {}
T {vb_cb} -95 114 0 0 0.2 0.2 {}
B 5 -162.5 157.5 -157.5 162.5 {name=gnd dir=inout}
L 7 -160 160 -100 160 {}
T {gnd} -95 154 0 0 0.2 0.2 {}
