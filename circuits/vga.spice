.subckt vga in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd
xgm in_p in_n x_a x_b gnd vga_gm

* interstage shunt inductor
* 200 pH across the two collectors resonates the 120 to 150 fF that each side carries to the matrix
* emitters, so more of the signal current reaches the units. it carries no dc and leaves the common
* mode alone, and the collectors see the units' emitters as a real load rather than a series tank,
* so the pair keeps its linearity and its input no negative conductance.
* 150 pH gave 0.1 dB less noise, but at ss_hot the model then missed state 6 by 0.52 dB
xlsh x_a x_b ind l=200p

xmatrix x_a x_b out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd vga_matrix
.ends vga
