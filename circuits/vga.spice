.subckt vga in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd
xgm in_p in_n x_a x_b gnd vga_gm

* interstage inductors
* 120 pH resonates the 120 to 150 fF of the matrix emitters and the collector, so about twice the signal current
* reaches the units and their own noise sees a higher source impedance. it raises the vga input's
* negative conductance through c_bc, which the cross-coupled capacitors in vga_gm cancel
xlm_a x_a m_a ind l=120p
xlm_b x_b m_b ind l=120p

xmatrix m_a m_b out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc gnd vga_matrix
.ends vga
