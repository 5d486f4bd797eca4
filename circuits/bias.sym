v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 240 100 240 {}
L 4 -100 -60 -100 240 {}
L 4 100 -60 100 240 {}
T {@symname} -40 -85 0 0 0.3 0.3 {}
T {@name} 110 -85 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=iref dir=inout}
L 7 -160 0 -100 0 {}
T {iref} -95 -6 0 0 0.2 0.2 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=pd dir=inout}
L 7 -160 -40 -100 -40 {}
T {pd} -95 -46 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=vb_ce dir=inout}
L 7 100 0 160 0 {}
T {vb_ce} 95 -6 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=vb_cb dir=inout}
L 7 100 40 160 40 {}
T {vb_cb} 95 34 0 1 0.2 0.2 {}
B 5 157.5 77.5 162.5 82.5 {name=vb_vga dir=inout}
L 7 100 80 160 80 {}
T {vb_vga} 95 74 0 1 0.2 0.2 {}
B 5 157.5 117.5 162.5 122.5 {name=vb_mx dir=inout}
L 7 100 120 160 120 {}
T {vb_mx} 95 114 0 1 0.2 0.2 {}
B 5 157.5 157.5 162.5 162.5 {name=vb_buf dir=inout}
L 7 100 160 160 160 {}
T {vb_buf} 95 154 0 1 0.2 0.2 {}
B 5 157.5 197.5 162.5 202.5 {name=vb_cbuf dir=inout}
L 7 100 200 160 200 {}
T {vb_cbuf} 95 194 0 1 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=vcc dir=inout}
L 7 -160 40 -100 40 {}
T {vcc} -95 34 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=gnd dir=inout}
L 7 -160 80 -100 80 {}
T {gnd} -95 74 0 0 0.2 0.2 {}
