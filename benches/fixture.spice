* whole phase shifter with its supplies and reference
.include ../circuits/passives.spice
.include ../circuits/iqgen.spice
.include ../circuits/vga.spice
.include ../circuits/combiner.spice
.include ../circuits/phasor.spice

* supplies and bench reference
vsupply vcc 0 {vdd}
vlogic_supply vlogic 0 {vlogic}
ireference 0 iref 50u
rreference iref 0 1meg

xdut rfin rfout iref pd
+ off_i0 off_i1 off_i2 off_i3 off_i4 off_i5 off_i6 off_i7 off_i8
+ off_q0 off_q1 off_q2 off_q3 off_q4 off_q5 off_q6 off_q7 off_q8
+ vcc 0 phasor

* the operating point starts awake, as pd low asks: gmin stepping otherwise pulls the standby
* level shift's 1 Mohm node to ground and passes through a half-asleep bias, where it lost its way
* in some beam states and mismatch samples
.nodeset v(xdut.xbias.awake_pull)={vdd} v(xdut.xbias.asleep)=0 v(xdut.xbias.awake)={vdd}
