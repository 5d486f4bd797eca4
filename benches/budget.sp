drift-phasor gain of each block in the whole chain at 79 GHz, state 0
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

* the source is 1 V behind 50 ohm, so a matched input sees 0.5 V and the block gains multiply to s21
vsource source 0 dc 0 ac 1
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1
alterparam state = 0
reset
ac lin 1 79g 79g

* block gains
* the I/Q generator is read to the I VGA input, since state 0 dumps every Q unit
let iqgen = db(v(xdut.i_p, xdut.i_n) / 0.5)
let vga = db(v(xdut.sum_p, xdut.sum_n) / v(xdut.i_p, xdut.i_n))
let output = db(v(rfout) / v(xdut.sum_p, xdut.sum_n))
let chain = db(v(rfout) / 0.5)
let quadrature = db(v(xdut.q_p, xdut.q_n) / v(xdut.i_p, xdut.i_n))
echo "gain_iqgen_db = $&iqgen"
echo "gain_vga_db = $&vga"
echo "gain_output_db = $&output"
echo "gain_chain_db = $&chain"
echo "q_against_i_db = $&quadrature"
.endc
.end
