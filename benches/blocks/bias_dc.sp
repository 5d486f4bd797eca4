bias block operating point with stand-in stages

* reference and supply
vsupply vcc 0 {vdd}
vbias_supply vcc_bias 0 {vdd}
iref_source vcc iref dc 50u
rref_shunt vcc iref 1meg
vlogic_supply vlogic 0 {vlogic}

xbias iref vb_ce vb_cb vb_vga vb_mx vb_buf vb_cbuf vcc_bias 0 bias

* iqgen stacks q1 to q4
* the feed resistors and base bypasses stand for those in iqgen and iq_core
xrfeed1 vb_ce b1 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xq1 e3 b1 e1 0 npn13G2 Nx=2
xre1 e1 0 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xq3 vcc vb_cb e3 0 npn13G2 Nx=2
xrfeed2 vb_ce b2 0 rppd w=0.5e-6 l=3.6e-6 m=1 b=0
xq2 e4 b2 e2 0 npn13G2 Nx=2
xre2 e2 0 0 rppd w=2e-6 l=0.5e-6 m=1 b=0
xq4 vcc vb_cb e4 0 npn13G2 Nx=2
xcb3 vb_cb 0 0 cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6

* vga ce pairs and matrix units
* each vga has five conducting units on its pair and ten off units whose switches hold their bases at ground
xon_drive on_gate on_level vlogic 0 sg13g2_buf_2
von_level on_level 0 0
xoff_drive off_gate off_level vlogic 0 sg13g2_buf_2
voff_level off_level 0 {vlogic}
xqg_ia x_ia vb_vga g_ia 0 npn13G2 Nx=2
xrg_ia g_ia 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
xqg_ib x_ib vb_vga g_ib 0 npn13G2 Nx=2
xrg_ib g_ib 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
xru_i1 vb_mx u_i1 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_i1 u_i1 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_i1 vcc u_i1 x_ia 0 npn13G2 Nx=1
xqb_i1 vcc u_i1 x_ib 0 npn13G2 Nx=1
xru_i2 vb_mx u_i2 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_i2 u_i2 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_i2 vcc u_i2 x_ia 0 npn13G2 Nx=1
xqb_i2 vcc u_i2 x_ib 0 npn13G2 Nx=1
xru_i3 vb_mx u_i3 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_i3 u_i3 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_i3 vcc u_i3 x_ia 0 npn13G2 Nx=1
xqb_i3 vcc u_i3 x_ib 0 npn13G2 Nx=1
xru_i4 vb_mx u_i4 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_i4 u_i4 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_i4 vcc u_i4 x_ia 0 npn13G2 Nx=1
xqb_i4 vcc u_i4 x_ib 0 npn13G2 Nx=1
xru_i5 vb_mx u_i5 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_i5 u_i5 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_i5 vcc u_i5 x_ia 0 npn13G2 Nx=1
xqb_i5 vcc u_i5 x_ib 0 npn13G2 Nx=1
xro_i1 vb_mx o_i1 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i1 o_i1 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i2 vb_mx o_i2 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i2 o_i2 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i3 vb_mx o_i3 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i3 o_i3 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i4 vb_mx o_i4 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i4 o_i4 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i5 vb_mx o_i5 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i5 o_i5 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i6 vb_mx o_i6 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i6 o_i6 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i7 vb_mx o_i7 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i7 o_i7 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i8 vb_mx o_i8 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i8 o_i8 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i9 vb_mx o_i9 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i9 o_i9 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_i10 vb_mx o_i10 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_i10 o_i10 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqg_qa x_qa vb_vga g_qa 0 npn13G2 Nx=2
xrg_qa g_qa 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
xqg_qb x_qb vb_vga g_qb 0 npn13G2 Nx=2
xrg_qb g_qb 0 0 rppd w=2e-6 l=0.61e-6 m=1 b=0
xru_q1 vb_mx u_q1 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_q1 u_q1 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_q1 vcc u_q1 x_qa 0 npn13G2 Nx=1
xqb_q1 vcc u_q1 x_qb 0 npn13G2 Nx=1
xru_q2 vb_mx u_q2 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_q2 u_q2 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_q2 vcc u_q2 x_qa 0 npn13G2 Nx=1
xqb_q2 vcc u_q2 x_qb 0 npn13G2 Nx=1
xru_q3 vb_mx u_q3 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_q3 u_q3 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_q3 vcc u_q3 x_qa 0 npn13G2 Nx=1
xqb_q3 vcc u_q3 x_qb 0 npn13G2 Nx=1
xru_q4 vb_mx u_q4 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_q4 u_q4 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_q4 vcc u_q4 x_qa 0 npn13G2 Nx=1
xqb_q4 vcc u_q4 x_qb 0 npn13G2 Nx=1
xru_q5 vb_mx u_q5 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xsw_q5 u_q5 on_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xqa_q5 vcc u_q5 x_qa 0 npn13G2 Nx=1
xqb_q5 vcc u_q5 x_qb 0 npn13G2 Nx=1
xro_q1 vb_mx o_q1 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q1 o_q1 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q2 vb_mx o_q2 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q2 o_q2 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q3 vb_mx o_q3 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q3 o_q3 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q4 vb_mx o_q4 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q4 o_q4 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q5 vb_mx o_q5 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q5 o_q5 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q6 vb_mx o_q6 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q6 o_q6 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q7 vb_mx o_q7 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q7 o_q7 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q8 vb_mx o_q8 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q8 o_q8 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q9 vb_mx o_q9 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q9 o_q9 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xro_q10 vb_mx o_q10 0 rppd w=0.5e-6 l=258.5e-6 m=1 b=0
xso_q10 o_q10 off_gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* output buffer
* the input pair's emitters return through the input balun's secondary to the combiner's 45 ohm centre-tap
* resistor, whose 1.2 ohm of winding a side is left out
xbuffer tap_buf tap_buf vcc vcc vb_buf vb_cbuf 0 buffer
xrtap_buf tap_buf 0 0 rppd w=10e-6 l=1.47e-6 m=1 b=0

.control
set num_threads=1
op
let bias_supply_ma = -i(vbias_supply)*1e3
let bias_total_ma = bias_supply_ma + 0.05
let ic_q1_ma = @q.xq1.qnpn13g2[ic]*1e3
let ic_q2_ma = @q.xq2.qnpn13g2[ic]*1e3
let ic_vga_ma = @q.xqg_ia.qnpn13g2[ic]*1e3
let ic_unit_ma = @q.xqa_i1.qnpn13g2[ic]*1e3
let ic_buf_ma = @q.xbuffer.xq1.qnpn13g2[ic]*1e3
let e_cb_v = v(e3)
let x_vga_v = v(x_ia)
let e_cbuf_v = v(xbuffer.mid_p)
let e_buf_v = v(tap_buf)
let vb_ce_v = v(vb_ce)
let vb_cb_v = v(vb_cb)
let vb_vga_v = v(vb_vga)
let vb_mx_v = v(vb_mx)
let vb_buf_v = v(vb_buf)
let vb_cbuf_v = v(vb_cbuf)
let ptat_first_ua = @q.xbias.xqb.qnpn13g2[ic]*1e6
let ptat_ua = @q.xbias.xqd.qnpn13g2[ic]*1e6
let vref_mx_v = v(xbias.vref_mx)
let beta_unit = @q.xqa_i1.qnpn13g2[ic]/@q.xqa_i1.qnpn13g2[ib]
print vb_ce_v vb_cb_v vb_vga_v vb_mx_v vb_buf_v vb_cbuf_v
print ic_q1_ma ic_q2_ma ic_vga_ma ic_unit_ma ic_buf_ma
print e_cb_v x_vga_v e_buf_v e_cbuf_v vref_mx_v
print bias_supply_ma bias_total_ma ptat_first_ua ptat_ua beta_unit
.endc
.end
