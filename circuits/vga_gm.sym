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
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in_p dir=inout}
T {in_p} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in_n dir=inout}
T {in_n} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=x_a dir=inout}
T {x_a} -75 35 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=x_b dir=inout}
T {x_b} 75 -5 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=gnd dir=inout}
T {gnd} 75 15 0 1 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 -60 0 0 0.2 0.2 {}
