.subckt vga in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd
xgm in_p in_n x_a x_b gnd vga_gm
xmatrix x_a x_b out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd vga_matrix
.ends vga
