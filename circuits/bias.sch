v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -600 -600 0 0 {name=l1 sig_type=std_logic lab=iref}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vb_ce}
C {lab_pin.sym} -600 -560 0 0 {name=l2 sig_type=std_logic lab=vb_ce}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vb_cb}
C {lab_pin.sym} -600 -520 0 0 {name=l3 sig_type=std_logic lab=vb_cb}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=vb_vga}
C {lab_pin.sym} -600 -480 0 0 {name=l4 sig_type=std_logic lab=vb_vga}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=vb_mx}
C {lab_pin.sym} -600 -440 0 0 {name=l5 sig_type=std_logic lab=vb_mx}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=vb_buf}
C {lab_pin.sym} -600 -400 0 0 {name=l6 sig_type=std_logic lab=vb_buf}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=vb_cbuf}
C {lab_pin.sym} -600 -360 0 0 {name=l7 sig_type=std_logic lab=vb_cbuf}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vcc}
C {lab_pin.sym} -600 -320 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=gnd}
C {lab_pin.sym} -600 -280 0 0 {name=l9 sig_type=std_logic lab=gnd}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=pd}
C {lab_pin.sym} -600 -240 0 0 {name=l912 sig_type=std_logic lab=pd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=gnd}
T {reference diode at iref, 50 uA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=widlar_c1}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=widlar1}
C {lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {eight emitters against one give the first widlar a delta-vbe of about 95 mV at 10 uA} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RW1 w=0.5e-6 l=17.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l18 sig_type=std_logic lab=widlar1}
C {lab_pin.sym} 800 30 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {rppd only, 9 kohm sets 10 uA at 27 C, so the current follows rppd spread alone} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RCB w=0.5e-6 l=96.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 sig_type=std_logic lab=ptat1}
C {lab_pin.sym} 1200 30 0 0 {name=l21 sig_type=std_logic lab=widlar_c1}
T {50 kohm drops 0.5 V of the widlar current and keeps QB under 1.5 V at 2.7 V} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPD1 model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.32p ad=2.32p ps=17.2u pd=17.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=ptat1}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l25 sig_type=std_logic lab=ptat1}
T {wide and long for a low overdrive, so the mirrors keep headroom at 2.3 V} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP12 model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 0 {name=l26 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2020 30 0 0 {name=l27 sig_type=std_logic lab=widlar_in2}
C {lab_pin.sym} 2020 0 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 0 0 0 {name=l29 sig_type=std_logic lab=ptat1}
T {40 uA of the first widlar feeds the second, whose input then rises with temperature} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QC model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l30 sig_type=std_logic lab=widlar_in2}
C {lab_pin.sym} 2380 0 0 0 {name=l31 sig_type=std_logic lab=widlar_in2}
C {lab_pin.sym} 2420 30 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2420 0 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {second widlar input diode} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2820 -30 0 0 {name=l34 sig_type=std_logic lab=widlar_c2}
C {lab_pin.sym} 2780 0 0 0 {name=l35 sig_type=std_logic lab=widlar_in2}
C {lab_pin.sym} 2820 30 0 0 {name=l36 sig_type=std_logic lab=widlar2}
C {lab_pin.sym} 2820 0 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {two widlars in cascade bring the sub-ptat slope of one to within 3 % of ptat} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RW2 w=0.5e-6 l=17.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l38 sig_type=std_logic lab=widlar2}
C {lab_pin.sym} 3200 30 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {sets 10 uA at 27 C} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RCD w=0.5e-6 l=96.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l40 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 3600 30 0 0 {name=l41 sig_type=std_logic lab=widlar_c2}
T {keeps QD under 1.5 V at 2.7 V} 3640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.32p ad=2.32p ps=17.2u pd=17.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4020 -30 0 0 {name=l42 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4020 30 0 0 {name=l43 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 4020 0 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3980 0 0 0 {name=l45 sig_type=std_logic lab=ptat_gate}
T {ptat mirror input, 10 uA} 4040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.32p ad=2.32p ps=17.2u pd=17.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 -30 0 0 {name=l46 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4420 30 0 0 {name=l47 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 4420 0 0 0 {name=l48 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4380 0 0 0 {name=l49 sig_type=std_logic lab=ptat_gate}
T {10 uA into the sink diode} 4440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=4.35p ad=4.35p ps=31.7u pd=31.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l50 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 400 0 0 {name=l53 sig_type=std_logic lab=sink_gate}
T {sink diode, 10 uA, an overdrive near 0.1 V so the tails work from 0.25 V} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=RTOP w=0.5e-6 l=186.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l54 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 430 0 0 {name=l55 sig_type=std_logic lab=vref}
T {96 kohm over 104 kohm puts vref at 0.52 vcc, 1.3 V at 2.5 V} 440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RBOT w=0.5e-6 l=202.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l56 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 430 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l58 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1200 430 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {1 pF keeps loop disturbances off vref} 1240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MP_ce model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 370 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 430 0 0 {name=l61 sig_type=std_logic lab=follow_ce}
C {lab_pin.sym} 1620 400 0 0 {name=l62 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 400 0 0 {name=l63 sig_type=std_logic lab=ptat_gate}
T {40 uA of ptat current into the replica} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RS_ce w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l64 sig_type=std_logic lab=follow_ce}
C {lab_pin.sym} 2000 430 0 0 {name=l65 sig_type=std_logic lab=replica_ce}
T {10 kohm drops 0.4 V of the replica current, so QR stays under 1.5 V at -40 C} 2040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=QR_ce model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 0 {name=l66 sig_type=std_logic lab=replica_ce}
C {lab_pin.sym} 2380 400 0 0 {name=l67 sig_type=std_logic lab=sense_ce}
C {lab_pin.sym} 2420 430 0 0 {name=l68 sig_type=std_logic lab=replica_e_ce}
C {lab_pin.sym} 2420 400 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 2.0 mA stage} 2440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 400 0 0 {name=RR_ce w=0.5e-6 l=12.4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l70 sig_type=std_logic lab=replica_e_ce}
C {lab_pin.sym} 2800 430 0 0 {name=l71 sig_type=std_logic lab=gnd}
T {sized so the base matches the stages with their 0.15 V emitter resistors} 2840 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 400 0 0 {name=QF_ce model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 370 0 0 {name=l72 sig_type=std_logic lab=supply_ce}
C {lab_pin.sym} 3180 400 0 0 {name=l73 sig_type=std_logic lab=follow_ce}
C {lab_pin.sym} 3220 430 0 0 {name=l74 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 3220 400 0 0 {name=l75 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 3240 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 400 0 0 {name=RCF_ce w=0.5e-6 l=20.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l76 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3600 430 0 0 {name=l77 sig_type=std_logic lab=supply_ce}
T {11 kohm drops 0.3 V or more of the follower current, so QF stays under 1.45 V at 2.7 V} 3640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 400 0 0 {name=RPD_ce w=0.5e-6 l=77.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 370 0 0 {name=l78 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 4000 430 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {40 kohm keeps the follower on and sets most of the drop across RCF} 4040 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 400 0 0 {name=MP_vga model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 370 0 0 {name=l80 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4420 430 0 0 {name=l81 sig_type=std_logic lab=follow_vga}
C {lab_pin.sym} 4420 400 0 0 {name=l82 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4380 400 0 0 {name=l83 sig_type=std_logic lab=ptat_gate}
T {40 uA of ptat current into the replica} 4440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RS_vga w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l84 sig_type=std_logic lab=follow_vga}
C {lab_pin.sym} 0 830 0 0 {name=l85 sig_type=std_logic lab=replica_vga}
T {10 kohm drops 0.4 V of the replica current, so QR stays under 1.5 V at -40 C} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=QR_vga model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 0 {name=l86 sig_type=std_logic lab=replica_vga}
C {lab_pin.sym} 380 800 0 0 {name=l87 sig_type=std_logic lab=sense_vga}
C {lab_pin.sym} 420 830 0 0 {name=l88 sig_type=std_logic lab=replica_e_vga}
C {lab_pin.sym} 420 800 0 0 {name=l89 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 1.75 mA stage} 440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 800 0 0 {name=RR_vga w=0.5e-6 l=11.9e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l90 sig_type=std_logic lab=replica_e_vga}
C {lab_pin.sym} 800 830 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {sized so the base matches the stage with its 0.16 V emitter resistors} 840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QF_vga model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 0 {name=l92 sig_type=std_logic lab=supply_vga}
C {lab_pin.sym} 1180 800 0 0 {name=l93 sig_type=std_logic lab=follow_vga}
C {lab_pin.sym} 1220 830 0 0 {name=l94 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 1220 800 0 0 {name=l95 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 1240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RCF_vga w=0.5e-6 l=20.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l96 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1600 830 0 0 {name=l97 sig_type=std_logic lab=supply_vga}
T {11 kohm drops 0.3 V or more of the follower current, so QF stays under 1.45 V at 2.7 V} 1640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=RPD_vga w=0.5e-6 l=77.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l98 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 2000 830 0 0 {name=l99 sig_type=std_logic lab=gnd}
T {40 kohm keeps the follower on and sets most of the drop across RCF} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 800 0 0 {name=MP_buf model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 770 0 0 {name=l100 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2420 830 0 0 {name=l101 sig_type=std_logic lab=follow_buf}
C {lab_pin.sym} 2420 800 0 0 {name=l102 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 800 0 0 {name=l103 sig_type=std_logic lab=ptat_gate}
T {40 uA of ptat current into the replica} 2440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 800 0 0 {name=RS_buf w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l104 sig_type=std_logic lab=follow_buf}
C {lab_pin.sym} 2800 830 0 0 {name=l105 sig_type=std_logic lab=replica_buf}
T {10 kohm drops 0.4 V of the replica current, so QR stays under 1.5 V at -40 C} 2840 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 800 0 0 {name=QR_buf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 770 0 0 {name=l106 sig_type=std_logic lab=replica_buf}
C {lab_pin.sym} 3180 800 0 0 {name=l107 sig_type=std_logic lab=sense_buf}
C {lab_pin.sym} 3220 830 0 0 {name=l108 sig_type=std_logic lab=replica_e_buf}
C {lab_pin.sym} 3220 800 0 0 {name=l109 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 2.0 mA stage} 3240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 800 0 0 {name=RR_buf w=0.5e-6 l=14.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 770 0 0 {name=l110 sig_type=std_logic lab=replica_e_buf}
C {lab_pin.sym} 3600 830 0 0 {name=l111 sig_type=std_logic lab=gnd}
T {sized so the base matches the stage with its 0.2 V emitter resistor} 3640 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 800 0 0 {name=QF_buf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 770 0 0 {name=l112 sig_type=std_logic lab=supply_buf}
C {lab_pin.sym} 3980 800 0 0 {name=l113 sig_type=std_logic lab=follow_buf}
C {lab_pin.sym} 4020 830 0 0 {name=l114 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 4020 800 0 0 {name=l115 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 4040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 800 0 0 {name=RCF_buf w=0.5e-6 l=17.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 770 0 0 {name=l116 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4400 830 0 0 {name=l117 sig_type=std_logic lab=supply_buf}
T {9 kohm drops 0.2 V or more of the follower current, so QF stays under 1.5 V at 2.7 V} 4440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RPD_buf w=0.5e-6 l=77.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l118 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 0 1230 0 0 {name=l119 sig_type=std_logic lab=gnd}
T {40 kohm keeps the follower on and sets most of the drop across RCF} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QV_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 0 {name=l120 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 380 1200 0 0 {name=l121 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 420 1230 0 0 {name=l122 sig_type=std_logic lab=shift_mx}
C {lab_pin.sym} 420 1200 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {vref_mx hangs a diode and a ptat drop below vcc, so the mx rail keeps about 0.19 V across its pmos at 2.3 V and 125 C} 440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RX_mx w=0.5e-6 l=70e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l124 sig_type=std_logic lab=shift_mx}
C {lab_pin.sym} 800 1230 0 0 {name=l125 sig_type=std_logic lab=vref_mx}
T {ptat drop, trimmed so vcc - vref_mx rises from 1.25 V at -40 C to 1.45 V at 125 C} 840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RA_mx w=0.5e-6 l=445e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l126 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 1230 0 0 {name=l127 sig_type=std_logic lab=vref_mx}
T {230 kohm takes a near-constant 6 uA from the ptat sink, which steepens the drop across RX_mx} 1240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MV_mx model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=7.25p ad=7.25p ps=52.9u pd=52.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1170 0 0 {name=l128 sig_type=std_logic lab=vref_mx}
C {lab_pin.sym} 1620 1230 0 0 {name=l129 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 1200 0 0 {name=l130 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1580 1200 0 0 {name=l131 sig_type=std_logic lab=sink_gate}
T {20 uA sink} 1640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CV_mx model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l132 sig_type=std_logic lab=vref_mx}
C {lab_pin.sym} 2000 1230 0 0 {name=l133 sig_type=std_logic lab=gnd}
T {1 pF keeps loop disturbances off vref_mx} 2040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=QE1_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1170 0 0 {name=l134 sig_type=std_logic lab=load_cb}
C {lab_pin.sym} 2380 1200 0 0 {name=l135 sig_type=std_logic lab=fb_cb}
C {lab_pin.sym} 2420 1230 0 0 {name=l136 sig_type=std_logic lab=deg1_cb}
C {lab_pin.sym} 2420 1200 0 0 {name=l137 sig_type=std_logic lab=gnd}
T {error pair, replica side} 2440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=ML_cb model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1170 0 0 {name=l138 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2820 1230 0 0 {name=l139 sig_type=std_logic lab=load_cb}
C {lab_pin.sym} 2820 1200 0 0 {name=l140 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 1200 0 0 {name=l141 sig_type=std_logic lab=load_cb}
T {diode load copies MD, so QE1 sees the collector voltage of QE2 and stays under 1.5 V} 2840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1200 0 0 {name=QE2_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1170 0 0 {name=l142 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 3180 1200 0 0 {name=l143 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3220 1230 0 0 {name=l144 sig_type=std_logic lab=deg2_cb}
C {lab_pin.sym} 3220 1200 0 0 {name=l145 sig_type=std_logic lab=gnd}
T {error pair, vref side} 3240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1200 0 0 {name=RE1_cb w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1170 0 0 {name=l146 sig_type=std_logic lab=deg1_cb}
C {lab_pin.sym} 3600 1230 0 0 {name=l147 sig_type=std_logic lab=tail_cb}
T {10 kohm degeneration lowers the loop gain to keep the rail pole dominant} 3640 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 1200 0 0 {name=RE2_cb w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 1170 0 0 {name=l148 sig_type=std_logic lab=deg2_cb}
C {lab_pin.sym} 4000 1230 0 0 {name=l149 sig_type=std_logic lab=tail_cb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1200 0 0 {name=MT_cb model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=4.35p ad=4.35p ps=31.7u pd=31.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 1170 0 0 {name=l150 sig_type=std_logic lab=tail_cb}
C {lab_pin.sym} 4420 1230 0 0 {name=l151 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4420 1200 0 0 {name=l152 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4380 1200 0 0 {name=l153 sig_type=std_logic lab=sink_gate}
T {10 uA tail} 4440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MD_cb model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1570 0 0 {name=l154 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 1630 0 0 {name=l155 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 20 1600 0 0 {name=l156 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1600 0 0 {name=l157 sig_type=std_logic lab=drive_cb}
T {diode load keeps the gate node fast} 40 1580 0 0 0.2 0.2 {}
C {vsource.sym} 400 1600 0 0 {name=vbreak_cb value="0" savecurrent=false}
C {lab_pin.sym} 400 1570 0 0 {name=l158 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 400 1630 0 0 {name=l159 sig_type=std_logic lab=gate_cb}
T {loop-break point} 440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MP_cb model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=3.48p ad=3.48p ps=25.7u pd=25.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1570 0 0 {name=l160 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 1630 0 0 {name=l161 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 820 1600 0 0 {name=l162 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 1600 0 0 {name=l163 sig_type=std_logic lab=gate_cb}
T {sized to reach its load current with 0.3 V across it} 840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1600 0 0 {name=QREP_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1570 0 0 {name=l164 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1180 1600 0 0 {name=l165 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1220 1630 0 0 {name=l166 sig_type=std_logic lab=replica_e_cb}
C {lab_pin.sym} 1220 1600 0 0 {name=l167 sig_type=std_logic lab=gnd}
T {one emitter at 20 uA stands in for the 2.0 mA cb pair} 1240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=ROFF_cb w=0.5e-6 l=7.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l168 sig_type=std_logic lab=replica_e_cb}
C {lab_pin.sym} 1600 1630 0 0 {name=l169 sig_type=std_logic lab=fb_cb}
T {adds the vbe difference between the replica and the real devices} 1640 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1600 0 0 {name=MK_cb model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=7.25p ad=7.25p ps=52.9u pd=52.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1570 0 0 {name=l170 sig_type=std_logic lab=fb_cb}
C {lab_pin.sym} 2020 1630 0 0 {name=l171 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 1600 0 0 {name=l172 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1980 1600 0 0 {name=l173 sig_type=std_logic lab=sink_gate}
T {20 uA replica sink} 2040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1600 0 0 {name=RBL_cb w=0.5e-6 l=213.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1570 0 0 {name=l174 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 2400 1630 0 0 {name=l175 sig_type=std_logic lab=gnd}
T {110 kohm bleed gives the pmos a 20 uA floor} 2440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1600 0 0 {name=CR_cb model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 0 {name=l176 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 2800 1630 0 0 {name=l177 sig_type=std_logic lab=gnd}
T {2 pF makes the rail the dominant pole of the loop} 2840 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 1600 0 0 {name=QE1_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1570 0 0 {name=l178 sig_type=std_logic lab=load_cbuf}
C {lab_pin.sym} 3180 1600 0 0 {name=l179 sig_type=std_logic lab=fb_cbuf}
C {lab_pin.sym} 3220 1630 0 0 {name=l180 sig_type=std_logic lab=deg1_cbuf}
C {lab_pin.sym} 3220 1600 0 0 {name=l181 sig_type=std_logic lab=gnd}
T {error pair, replica side} 3240 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 1600 0 0 {name=ML_cbuf model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 1570 0 0 {name=l182 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3620 1630 0 0 {name=l183 sig_type=std_logic lab=load_cbuf}
C {lab_pin.sym} 3620 1600 0 0 {name=l184 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3580 1600 0 0 {name=l185 sig_type=std_logic lab=load_cbuf}
T {diode load copies MD, so QE1 sees the collector voltage of QE2 and stays under 1.5 V} 3640 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 1600 0 0 {name=QE2_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1570 0 0 {name=l186 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 3980 1600 0 0 {name=l187 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4020 1630 0 0 {name=l188 sig_type=std_logic lab=deg2_cbuf}
C {lab_pin.sym} 4020 1600 0 0 {name=l189 sig_type=std_logic lab=gnd}
T {error pair, vref side} 4040 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 1600 0 0 {name=RE1_cbuf w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 1570 0 0 {name=l190 sig_type=std_logic lab=deg1_cbuf}
C {lab_pin.sym} 4400 1630 0 0 {name=l191 sig_type=std_logic lab=tail_cbuf}
T {10 kohm degeneration lowers the loop gain to keep the rail pole dominant} 4440 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RE2_cbuf w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l192 sig_type=std_logic lab=deg2_cbuf}
C {lab_pin.sym} 0 2030 0 0 {name=l193 sig_type=std_logic lab=tail_cbuf}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MT_cbuf model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=4.35p ad=4.35p ps=31.7u pd=31.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1970 0 0 {name=l194 sig_type=std_logic lab=tail_cbuf}
C {lab_pin.sym} 420 2030 0 0 {name=l195 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 2000 0 0 {name=l196 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 2000 0 0 {name=l197 sig_type=std_logic lab=sink_gate}
T {10 uA tail} 440 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2000 0 0 {name=MD_cbuf model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1970 0 0 {name=l198 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 2030 0 0 {name=l199 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 820 2000 0 0 {name=l200 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 780 2000 0 0 {name=l201 sig_type=std_logic lab=drive_cbuf}
T {diode load keeps the gate node fast} 840 1980 0 0 0.2 0.2 {}
C {vsource.sym} 1200 2000 0 0 {name=vbreak_cbuf value="0" savecurrent=false}
C {lab_pin.sym} 1200 1970 0 0 {name=l202 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 1200 2030 0 0 {name=l203 sig_type=std_logic lab=gate_cbuf}
T {loop-break point} 1240 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2000 0 0 {name=MP_cbuf model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=3.48p ad=3.48p ps=25.7u pd=25.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 1970 0 0 {name=l204 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 2030 0 0 {name=l205 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 1620 2000 0 0 {name=l206 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 2000 0 0 {name=l207 sig_type=std_logic lab=gate_cbuf}
T {sized to reach its load current with 0.3 V across it} 1640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 2000 0 0 {name=QREP_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1970 0 0 {name=l208 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 2000 0 0 {name=l209 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 2020 2030 0 0 {name=l210 sig_type=std_logic lab=replica_e_cbuf}
C {lab_pin.sym} 2020 2000 0 0 {name=l211 sig_type=std_logic lab=gnd}
T {one emitter at 20 uA stands in for the 2.0 mA cb pair} 2040 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2000 0 0 {name=ROFF_cbuf w=0.5e-6 l=7.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1970 0 0 {name=l212 sig_type=std_logic lab=replica_e_cbuf}
C {lab_pin.sym} 2400 2030 0 0 {name=l213 sig_type=std_logic lab=fb_cbuf}
T {adds the vbe difference between the replica and the real devices} 2440 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2000 0 0 {name=MK_cbuf model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=7.25p ad=7.25p ps=52.9u pd=52.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1970 0 0 {name=l214 sig_type=std_logic lab=fb_cbuf}
C {lab_pin.sym} 2820 2030 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2820 2000 0 0 {name=l216 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 2000 0 0 {name=l217 sig_type=std_logic lab=sink_gate}
T {20 uA replica sink} 2840 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2000 0 0 {name=RBL_cbuf w=0.5e-6 l=213.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1970 0 0 {name=l218 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 3200 2030 0 0 {name=l219 sig_type=std_logic lab=gnd}
T {110 kohm bleed gives the pmos a 20 uA floor} 3240 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 2000 0 0 {name=CR_cbuf model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1970 0 0 {name=l220 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 3600 2030 0 0 {name=l221 sig_type=std_logic lab=gnd}
T {2 pF makes the rail the dominant pole of the loop} 3640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 2000 0 0 {name=QE1_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1970 0 0 {name=l222 sig_type=std_logic lab=load_mx}
C {lab_pin.sym} 3980 2000 0 0 {name=l223 sig_type=std_logic lab=fb_mx}
C {lab_pin.sym} 4020 2030 0 0 {name=l224 sig_type=std_logic lab=deg1_mx}
C {lab_pin.sym} 4020 2000 0 0 {name=l225 sig_type=std_logic lab=gnd}
T {error pair, replica side} 4040 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 2000 0 0 {name=ML_mx model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4420 1970 0 0 {name=l226 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4420 2030 0 0 {name=l227 sig_type=std_logic lab=load_mx}
C {lab_pin.sym} 4420 2000 0 0 {name=l228 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4380 2000 0 0 {name=l229 sig_type=std_logic lab=load_mx}
T {diode load copies MD, so QE1 sees the collector voltage of QE2 and stays under 1.5 V} 4440 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2400 0 0 {name=QE2_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2370 0 0 {name=l230 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} -20 2400 0 0 {name=l231 sig_type=std_logic lab=vref_mx}
C {lab_pin.sym} 20 2430 0 0 {name=l232 sig_type=std_logic lab=deg2_mx}
C {lab_pin.sym} 20 2400 0 0 {name=l233 sig_type=std_logic lab=gnd}
T {error pair, vref_mx side} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2400 0 0 {name=RE1_mx w=0.5e-6 l=5.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l234 sig_type=std_logic lab=deg1_mx}
C {lab_pin.sym} 400 2430 0 0 {name=l235 sig_type=std_logic lab=tail_mx}
T {3 kohm, less than the cb loops because the off units already hold this rail low in impedance} 440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RE2_mx w=0.5e-6 l=5.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l236 sig_type=std_logic lab=deg2_mx}
C {lab_pin.sym} 800 2430 0 0 {name=l237 sig_type=std_logic lab=tail_mx}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MT_mx model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=8 m=1 as=7.25p ad=7.25p ps=52.9u pd=52.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 2370 0 0 {name=l238 sig_type=std_logic lab=tail_mx}
C {lab_pin.sym} 1220 2430 0 0 {name=l239 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 2400 0 0 {name=l240 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1180 2400 0 0 {name=l241 sig_type=std_logic lab=sink_gate}
T {20 uA tail, which works from 0.2 V at 2.3 V and 125 C} 1240 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MD_mx model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 2370 0 0 {name=l242 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1620 2430 0 0 {name=l243 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 1620 2400 0 0 {name=l244 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1580 2400 0 0 {name=l245 sig_type=std_logic lab=drive_mx}
T {diode load keeps the gate node fast} 1640 2380 0 0 0.2 0.2 {}
C {vsource.sym} 2000 2400 0 0 {name=vbreak_mx value="0" savecurrent=false}
C {lab_pin.sym} 2000 2370 0 0 {name=l246 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 2000 2430 0 0 {name=l247 sig_type=std_logic lab=gate_mx}
T {loop-break point} 2040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MP_mx model=sg13_hv_pmos spiceprefix=X w=160u l=0.5u ng=32 m=1 as=24.6p ad=24.6p ps=180u pd=180u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 2370 0 0 {name=l248 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2420 2430 0 0 {name=l249 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 2420 2400 0 0 {name=l250 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 2400 0 0 {name=l251 sig_type=std_logic lab=gate_mx}
T {short channel keeps the gate pole above the unity-gain frequency with 0.35 mA out} 2440 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2400 0 0 {name=RU1 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2370 0 0 {name=l252 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 2800 2430 0 0 {name=l253 sig_type=std_logic lab=ru1}
T {ten unit resistors of 133 kohm, because a unit resistor feeds two emitters and the replica is one emitter at a fifth of their current} 2840 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 2400 0 0 {name=RU2 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 2370 0 0 {name=l254 sig_type=std_logic lab=ru1}
C {lab_pin.sym} 3200 2430 0 0 {name=l255 sig_type=std_logic lab=ru2}
C {sg13g2_pr/rppd.sym} 3600 2400 0 0 {name=RU3 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 2370 0 0 {name=l256 sig_type=std_logic lab=ru2}
C {lab_pin.sym} 3600 2430 0 0 {name=l257 sig_type=std_logic lab=ru3}
C {sg13g2_pr/rppd.sym} 4000 2400 0 0 {name=RU4 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 2370 0 0 {name=l258 sig_type=std_logic lab=ru3}
C {lab_pin.sym} 4000 2430 0 0 {name=l259 sig_type=std_logic lab=ru4}
C {sg13g2_pr/rppd.sym} 4400 2400 0 0 {name=RU5 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 2370 0 0 {name=l260 sig_type=std_logic lab=ru4}
C {lab_pin.sym} 4400 2430 0 0 {name=l261 sig_type=std_logic lab=ru5}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=RU6 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l262 sig_type=std_logic lab=ru5}
C {lab_pin.sym} 0 2830 0 0 {name=l263 sig_type=std_logic lab=ru6}
C {sg13g2_pr/rppd.sym} 400 2800 0 0 {name=RU7 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2770 0 0 {name=l264 sig_type=std_logic lab=ru6}
C {lab_pin.sym} 400 2830 0 0 {name=l265 sig_type=std_logic lab=ru7}
C {sg13g2_pr/rppd.sym} 800 2800 0 0 {name=RU8 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2770 0 0 {name=l266 sig_type=std_logic lab=ru7}
C {lab_pin.sym} 800 2830 0 0 {name=l267 sig_type=std_logic lab=ru8}
C {sg13g2_pr/rppd.sym} 1200 2800 0 0 {name=RU9 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2770 0 0 {name=l268 sig_type=std_logic lab=ru8}
C {lab_pin.sym} 1200 2830 0 0 {name=l269 sig_type=std_logic lab=ru9}
C {sg13g2_pr/rppd.sym} 1600 2800 0 0 {name=RU10 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2770 0 0 {name=l270 sig_type=std_logic lab=ru9}
C {lab_pin.sym} 1600 2830 0 0 {name=l271 sig_type=std_logic lab=replica_base_mx}
C {sg13g2_pr/cap_cmim.sym} 2000 2800 0 0 {name=CFF_mx model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2770 0 0 {name=l272 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 2000 2830 0 0 {name=l273 sig_type=std_logic lab=replica_base_mx}
T {1 pF across the unit resistors, because their 1.33 Mohm against the replica base would add a pole near 1 MHz inside the loop} 2040 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 2800 0 0 {name=QREP_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2770 0 0 {name=l274 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 2800 0 0 {name=l275 sig_type=std_logic lab=replica_base_mx}
C {lab_pin.sym} 2420 2830 0 0 {name=l276 sig_type=std_logic lab=replica_e_mx}
C {lab_pin.sym} 2420 2800 0 0 {name=l277 sig_type=std_logic lab=gnd}
T {one emitter at 70 uA, a fifth of a unit} 2440 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 2800 0 0 {name=ROFF_mx w=0.5e-6 l=1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 2770 0 0 {name=l278 sig_type=std_logic lab=replica_e_mx}
C {lab_pin.sym} 2800 2830 0 0 {name=l279 sig_type=std_logic lab=fb_mx}
T {adds the vbe difference between the replica and the real devices} 2840 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 2800 0 0 {name=MK_mx model=sg13_hv_nmos spiceprefix=X w=140u l=1u ng=28 m=1 as=21.8p ad=21.8p ps=159u pd=159u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 2770 0 0 {name=l280 sig_type=std_logic lab=fb_mx}
C {lab_pin.sym} 3220 2830 0 0 {name=l281 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3220 2800 0 0 {name=l282 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3180 2800 0 0 {name=l283 sig_type=std_logic lab=sink_gate}
T {70 uA replica sink} 3240 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 2800 0 0 {name=CR_mx model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 2770 0 0 {name=l284 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 3600 2830 0 0 {name=l285 sig_type=std_logic lab=gnd}
T {20 pF makes the rail the dominant pole against the 6.6 kohm of the off units} 3640 2780 0 0 0.2 0.2 {}
T {ce replica loop break and compensation} -40 2940 0 0 0.2 0.2 {}
C {vsource.sym} 0 3200 0 0 {name=vbreak_ce value="0" savecurrent=false}
C {lab_pin.sym} 0 3170 0 0 {name=l900 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 0 3230 0 0 {name=l901 sig_type=std_logic lab=sense_ce}
T {0 V in the replica's sense line, where the rails bench breaks the loop} 40 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 3200 0 0 {name=CC_ce model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3170 0 0 {name=l902 sig_type=std_logic lab=follow_ce}
C {lab_pin.sym} 400 3230 0 0 {name=l903 sig_type=std_logic lab=gnd}
T {0.5 pF makes the follower's base the dominant pole: 80 deg of margin near 40 MHz, where the rail's own pole left 19 to 37 deg} 440 3180 0 0 0.2 0.2 {}
T {vga replica loop break and compensation} 1160 2940 0 0 0.2 0.2 {}
C {vsource.sym} 1200 3200 0 0 {name=vbreak_vga value="0" savecurrent=false}
C {lab_pin.sym} 1200 3170 0 0 {name=l904 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 1200 3230 0 0 {name=l905 sig_type=std_logic lab=sense_vga}
T {0 V in the replica's sense line, where the rails bench breaks the loop} 1240 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3200 0 0 {name=CC_vga model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3170 0 0 {name=l906 sig_type=std_logic lab=follow_vga}
C {lab_pin.sym} 1600 3230 0 0 {name=l907 sig_type=std_logic lab=gnd}
T {0.5 pF makes the follower's base the dominant pole: 80 deg of margin near 40 MHz, where the rail's own pole left 19 to 37 deg} 1640 3180 0 0 0.2 0.2 {}
T {buf replica loop break and compensation} 2360 2940 0 0 0.2 0.2 {}
C {vsource.sym} 2400 3200 0 0 {name=vbreak_buf value="0" savecurrent=false}
C {lab_pin.sym} 2400 3170 0 0 {name=l908 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 2400 3230 0 0 {name=l909 sig_type=std_logic lab=sense_buf}
T {0 V in the replica's sense line, where the rails bench breaks the loop} 2440 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 3200 0 0 {name=CC_buf model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 3170 0 0 {name=l910 sig_type=std_logic lab=follow_buf}
C {lab_pin.sym} 2800 3230 0 0 {name=l911 sig_type=std_logic lab=gnd}
T {0.5 pF makes the follower's base the dominant pole: 80 deg of margin near 40 MHz, where the rail's own pole left 19 to 37 deg} 2840 3180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MPD_ref model=sg13_hv_nmos spiceprefix=X w=4u l=0.45u ng=1 m=1 as=0.87p ad=0.87p ps=8.44u pd=8.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3570 0 0 {name=l913 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 3630 0 0 {name=l914 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 3600 0 0 {name=l915 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 3600 0 0 {name=l916 sig_type=std_logic lab=pd}
T {standby: takes the whole reference current to ground with 1.08 V on its gate} 40 3580 0 0 0.2 0.2 {}
