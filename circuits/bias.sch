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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=gnd}
T {reference diode at iref, 50 uA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 320 -30 0 0 {name=l14 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 30 0 0 {name=l16 sig_type=std_logic lab=widlar}
C {lab_pin.sym} 320 0 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {eight emitters against one give the widlar a delta-vbe of about 95 mV at 10 uA} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RW w=0.5e-6 l=11.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 170 0 0 {name=l18 sig_type=std_logic lab=widlar}
C {lab_pin.sym} 320 230 0 0 {name=l19 sig_type=std_logic lab=widlar_low}
T {5.85 kohm of rppd and 3.2 kohm of rhigh set 10 uA at 27 C} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=RWH w=0.5e-6 l=1.08e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 370 0 0 {name=l20 sig_type=std_logic lab=widlar_low}
C {lab_pin.sym} 320 430 0 0 {name=l21 sig_type=std_logic lab=gnd}
T {the negative temperature coefficient of rhigh makes up for the sub-ptat slope of the widlar} 360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.32p ad=2.32p ps=17.2u pd=17.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -330 0 0 {name=l22 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 -300 0 0 {name=l23 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 620 -270 0 0 {name=l24 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 620 -300 0 0 {name=l25 sig_type=std_logic lab=vcc}
T {wide and long for a low overdrive, so the mirrors keep headroom at 2.3 V} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPS model=sg13_hv_pmos spiceprefix=X w=8u l=1u ng=2 m=1 as=2.32p ad=2.32p ps=17.2u pd=17.2u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 0 0 {name=l26 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 880 -300 0 0 {name=l27 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 920 -270 0 0 {name=l28 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 920 -300 0 0 {name=l29 sig_type=std_logic lab=vcc}
T {10 uA into the sink diode} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l30 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 880 0 0 0 {name=l31 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 920 30 0 0 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 0 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {sink diode, each emitter of the sinks carries 10 uA} 940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RTOP w=0.5e-6 l=186.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l34 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 -270 0 0 {name=l35 sig_type=std_logic lab=vref}
T {96 kohm over 104 kohm puts vref at 0.52 vcc, 1.3 V at 2.5 V} 1240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RBOT w=0.5e-6 l=202.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l36 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1200 30 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CREF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l38 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1400 30 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {1 pF keeps loop disturbances off vref} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MP_ce model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -330 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1780 -300 0 0 {name=l41 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 1820 -270 0 0 {name=l42 sig_type=std_logic lab=replica_ce}
C {lab_pin.sym} 1820 -300 0 0 {name=l43 sig_type=std_logic lab=vcc}
T {40 uA of ptat current into the replica} 1840 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QR_ce model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l44 sig_type=std_logic lab=replica_ce}
C {lab_pin.sym} 1780 0 0 0 {name=l45 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 1820 30 0 0 {name=l46 sig_type=std_logic lab=replica_e_ce}
C {lab_pin.sym} 1820 0 0 0 {name=l47 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 2.0 mA stage} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 200 0 0 {name=RR_ce w=0.5e-6 l=14.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 170 0 0 {name=l48 sig_type=std_logic lab=replica_e_ce}
C {lab_pin.sym} 1820 230 0 0 {name=l49 sig_type=std_logic lab=gnd}
T {sized so the base matches the stage with its 0.2 V emitter resistor} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -150 0 0 {name=QF_ce model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -180 0 0 {name=l50 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2080 -150 0 0 {name=l51 sig_type=std_logic lab=replica_ce}
C {lab_pin.sym} 2120 -120 0 0 {name=l52 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 2120 -150 0 0 {name=l53 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 2140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 100 0 0 {name=RPD_ce w=0.5e-6 l=194.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 70 0 0 {name=l54 sig_type=std_logic lab=vb_ce}
C {lab_pin.sym} 2120 130 0 0 {name=l55 sig_type=std_logic lab=gnd}
T {100 kohm keeps the follower on} 2160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=MP_vga model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2520 -330 0 0 {name=l56 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2480 -300 0 0 {name=l57 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 2520 -270 0 0 {name=l58 sig_type=std_logic lab=replica_vga}
C {lab_pin.sym} 2520 -300 0 0 {name=l59 sig_type=std_logic lab=vcc}
T {40 uA of ptat current into the replica} 2540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=QR_vga model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l60 sig_type=std_logic lab=replica_vga}
C {lab_pin.sym} 2480 0 0 0 {name=l61 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 2520 30 0 0 {name=l62 sig_type=std_logic lab=replica_e_vga}
C {lab_pin.sym} 2520 0 0 0 {name=l63 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 1.75 mA stage} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 200 0 0 {name=RR_vga w=0.5e-6 l=14e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 170 0 0 {name=l64 sig_type=std_logic lab=replica_e_vga}
C {lab_pin.sym} 2520 230 0 0 {name=l65 sig_type=std_logic lab=gnd}
T {sized so the base matches the stage with its 0.2 V emitter resistor} 2560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 -150 0 0 {name=QF_vga model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -180 0 0 {name=l66 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2780 -150 0 0 {name=l67 sig_type=std_logic lab=replica_vga}
C {lab_pin.sym} 2820 -120 0 0 {name=l68 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 2820 -150 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 2840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2820 100 0 0 {name=RPD_vga w=0.5e-6 l=194.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 70 0 0 {name=l70 sig_type=std_logic lab=vb_vga}
C {lab_pin.sym} 2820 130 0 0 {name=l71 sig_type=std_logic lab=gnd}
T {100 kohm keeps the follower on} 2860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MP_buf model=sg13_hv_pmos spiceprefix=X w=32u l=1u ng=8 m=1 as=5.8p ad=5.8p ps=42.9u pd=42.9u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3220 -330 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3180 -300 0 0 {name=l73 sig_type=std_logic lab=ptat_gate}
C {lab_pin.sym} 3220 -270 0 0 {name=l74 sig_type=std_logic lab=replica_buf}
C {lab_pin.sym} 3220 -300 0 0 {name=l75 sig_type=std_logic lab=vcc}
T {40 uA of ptat current into the replica} 3240 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QR_buf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 0 {name=l76 sig_type=std_logic lab=replica_buf}
C {lab_pin.sym} 3180 0 0 0 {name=l77 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 3220 30 0 0 {name=l78 sig_type=std_logic lab=replica_e_buf}
C {lab_pin.sym} 3220 0 0 0 {name=l79 sig_type=std_logic lab=gnd}
T {one emitter at 40 uA stands in for the 2.0 mA stage} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 200 0 0 {name=RR_buf w=0.5e-6 l=14.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 170 0 0 {name=l80 sig_type=std_logic lab=replica_e_buf}
C {lab_pin.sym} 3220 230 0 0 {name=l81 sig_type=std_logic lab=gnd}
T {sized so the base matches the stage with its 0.2 V emitter resistor} 3260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 -150 0 0 {name=QF_buf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -180 0 0 {name=l82 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3480 -150 0 0 {name=l83 sig_type=std_logic lab=replica_buf}
C {lab_pin.sym} 3520 -120 0 0 {name=l84 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 3520 -150 0 0 {name=l85 sig_type=std_logic lab=gnd}
T {follower feeds the stage bases, so their current does not load the replica} 3540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 100 0 0 {name=RPD_buf w=0.5e-6 l=194.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 70 0 0 {name=l86 sig_type=std_logic lab=vb_buf}
C {lab_pin.sym} 3520 130 0 0 {name=l87 sig_type=std_logic lab=gnd}
T {100 kohm keeps the follower on} 3560 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 800 0 0 {name=QE1_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 770 0 0 {name=l88 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 180 800 0 0 {name=l89 sig_type=std_logic lab=fb_cb}
C {lab_pin.sym} 220 830 0 0 {name=l90 sig_type=std_logic lab=deg1_cb}
C {lab_pin.sym} 220 800 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {error pair, replica side} 240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 800 0 0 {name=QE2_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 770 0 0 {name=l92 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 480 800 0 0 {name=l93 sig_type=std_logic lab=vref}
C {lab_pin.sym} 520 830 0 0 {name=l94 sig_type=std_logic lab=deg2_cb}
C {lab_pin.sym} 520 800 0 0 {name=l95 sig_type=std_logic lab=gnd}
T {error pair, vref side} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 1000 0 0 {name=RE1_cb w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 970 0 0 {name=l96 sig_type=std_logic lab=deg1_cb}
C {lab_pin.sym} 220 1030 0 0 {name=l97 sig_type=std_logic lab=tail_cb}
T {10 kohm degeneration lowers the loop gain to keep the rail pole dominant} 260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1000 0 0 {name=RE2_cb w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 970 0 0 {name=l98 sig_type=std_logic lab=deg2_cb}
C {lab_pin.sym} 520 1030 0 0 {name=l99 sig_type=std_logic lab=tail_cb}
C {sg13g2_pr/npn13G2.sym} 350 1200 0 0 {name=QT_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 370 1170 0 0 {name=l100 sig_type=std_logic lab=tail_cb}
C {lab_pin.sym} 330 1200 0 0 {name=l101 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 370 1230 0 0 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 370 1200 0 0 {name=l103 sig_type=std_logic lab=gnd}
T {10 uA tail} 390 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 400 0 0 {name=MD_cb model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 370 0 0 {name=l104 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 480 400 0 0 {name=l105 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 520 430 0 0 {name=l106 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 520 400 0 0 {name=l107 sig_type=std_logic lab=vcc}
T {diode load keeps the gate node fast} 540 380 0 0 0.2 0.2 {}
C {vsource.sym} 700 500 0 0 {name=vbreak_cb value="0" savecurrent=false}
C {lab_pin.sym} 700 470 0 0 {name=l108 sig_type=std_logic lab=drive_cb}
C {lab_pin.sym} 700 530 0 0 {name=l109 sig_type=std_logic lab=gate_cb}
T {loop-break point} 740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MP_cb model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=3.48p ad=3.48p ps=25.7u pd=25.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 370 0 0 {name=l110 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 880 400 0 0 {name=l111 sig_type=std_logic lab=gate_cb}
C {lab_pin.sym} 920 430 0 0 {name=l112 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 920 400 0 0 {name=l113 sig_type=std_logic lab=vcc}
T {sized to reach its load current with 0.3 V across it} 940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 1000 0 0 {name=QREP_cb model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 970 0 0 {name=l114 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1080 1000 0 0 {name=l115 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1120 1030 0 0 {name=l116 sig_type=std_logic lab=replica_e_cb}
C {lab_pin.sym} 1120 1000 0 0 {name=l117 sig_type=std_logic lab=gnd}
T {one emitter at 20 uA stands in for the 2.0 mA cb pair} 1140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1200 0 0 {name=ROFF_cb w=0.5e-6 l=7.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1170 0 0 {name=l118 sig_type=std_logic lab=replica_e_cb}
C {lab_pin.sym} 1120 1230 0 0 {name=l119 sig_type=std_logic lab=fb_cb}
T {adds the vbe difference between the replica and the real devices} 1160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 1400 0 0 {name=QK_cb model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120 1370 0 0 {name=l120 sig_type=std_logic lab=fb_cb}
C {lab_pin.sym} 1080 1400 0 0 {name=l121 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1120 1430 0 0 {name=l122 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1120 1400 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {20 uA replica sink} 1140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RBL_cb w=0.5e-6 l=213.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l124 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1400 1030 0 0 {name=l125 sig_type=std_logic lab=gnd}
T {110 kohm bleed gives the pmos a 20 uA floor} 1440 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1300 0 0 {name=CR_cb model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1270 0 0 {name=l126 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1400 1330 0 0 {name=l127 sig_type=std_logic lab=gnd}
T {2 pF makes the rail the dominant pole of the loop} 1440 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 800 0 0 {name=QE1_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1720 770 0 0 {name=l128 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1680 800 0 0 {name=l129 sig_type=std_logic lab=fb_cbuf}
C {lab_pin.sym} 1720 830 0 0 {name=l130 sig_type=std_logic lab=deg1_cbuf}
C {lab_pin.sym} 1720 800 0 0 {name=l131 sig_type=std_logic lab=gnd}
T {error pair, replica side} 1740 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QE2_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 770 0 0 {name=l132 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 1980 800 0 0 {name=l133 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2020 830 0 0 {name=l134 sig_type=std_logic lab=deg2_cbuf}
C {lab_pin.sym} 2020 800 0 0 {name=l135 sig_type=std_logic lab=gnd}
T {error pair, vref side} 2040 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 1000 0 0 {name=RE1_cbuf w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 970 0 0 {name=l136 sig_type=std_logic lab=deg1_cbuf}
C {lab_pin.sym} 1720 1030 0 0 {name=l137 sig_type=std_logic lab=tail_cbuf}
T {10 kohm degeneration lowers the loop gain to keep the rail pole dominant} 1760 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 1000 0 0 {name=RE2_cbuf w=0.5e-6 l=19.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 970 0 0 {name=l138 sig_type=std_logic lab=deg2_cbuf}
C {lab_pin.sym} 2020 1030 0 0 {name=l139 sig_type=std_logic lab=tail_cbuf}
C {sg13g2_pr/npn13G2.sym} 1850 1200 0 0 {name=QT_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1870 1170 0 0 {name=l140 sig_type=std_logic lab=tail_cbuf}
C {lab_pin.sym} 1830 1200 0 0 {name=l141 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1870 1230 0 0 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1870 1200 0 0 {name=l143 sig_type=std_logic lab=gnd}
T {10 uA tail} 1890 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MD_cbuf model=sg13_hv_pmos spiceprefix=X w=2u l=1u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 370 0 0 {name=l144 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1980 400 0 0 {name=l145 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 2020 430 0 0 {name=l146 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 2020 400 0 0 {name=l147 sig_type=std_logic lab=vcc}
T {diode load keeps the gate node fast} 2040 380 0 0 0.2 0.2 {}
C {vsource.sym} 2200 500 0 0 {name=vbreak_cbuf value="0" savecurrent=false}
C {lab_pin.sym} 2200 470 0 0 {name=l148 sig_type=std_logic lab=drive_cbuf}
C {lab_pin.sym} 2200 530 0 0 {name=l149 sig_type=std_logic lab=gate_cbuf}
T {loop-break point} 2240 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MP_cbuf model=sg13_hv_pmos spiceprefix=X w=16u l=1u ng=4 m=1 as=3.48p ad=3.48p ps=25.7u pd=25.7u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 370 0 0 {name=l150 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2380 400 0 0 {name=l151 sig_type=std_logic lab=gate_cbuf}
C {lab_pin.sym} 2420 430 0 0 {name=l152 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 2420 400 0 0 {name=l153 sig_type=std_logic lab=vcc}
T {sized to reach its load current with 0.3 V across it} 2440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 1000 0 0 {name=QREP_cbuf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 970 0 0 {name=l154 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2580 1000 0 0 {name=l155 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 2620 1030 0 0 {name=l156 sig_type=std_logic lab=replica_e_cbuf}
C {lab_pin.sym} 2620 1000 0 0 {name=l157 sig_type=std_logic lab=gnd}
T {one emitter at 20 uA stands in for the 2.0 mA cb pair} 2640 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2620 1200 0 0 {name=ROFF_cbuf w=0.5e-6 l=7.3e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2620 1170 0 0 {name=l158 sig_type=std_logic lab=replica_e_cbuf}
C {lab_pin.sym} 2620 1230 0 0 {name=l159 sig_type=std_logic lab=fb_cbuf}
T {adds the vbe difference between the replica and the real devices} 2660 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 1400 0 0 {name=QK_cbuf model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2620 1370 0 0 {name=l160 sig_type=std_logic lab=fb_cbuf}
C {lab_pin.sym} 2580 1400 0 0 {name=l161 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 2620 1430 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 1400 0 0 {name=l163 sig_type=std_logic lab=gnd}
T {20 uA replica sink} 2640 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1000 0 0 {name=RBL_cbuf w=0.5e-6 l=213.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 970 0 0 {name=l164 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 2900 1030 0 0 {name=l165 sig_type=std_logic lab=gnd}
T {110 kohm bleed gives the pmos a 20 uA floor} 2940 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1300 0 0 {name=CR_cbuf model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1270 0 0 {name=l166 sig_type=std_logic lab=vb_cbuf}
C {lab_pin.sym} 2900 1330 0 0 {name=l167 sig_type=std_logic lab=gnd}
T {2 pF makes the rail the dominant pole of the loop} 2940 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 800 0 0 {name=QE1_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 770 0 0 {name=l168 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3180 800 0 0 {name=l169 sig_type=std_logic lab=fb_mx}
C {lab_pin.sym} 3220 830 0 0 {name=l170 sig_type=std_logic lab=deg1_mx}
C {lab_pin.sym} 3220 800 0 0 {name=l171 sig_type=std_logic lab=gnd}
T {error pair, replica side} 3240 780 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 800 0 0 {name=QE2_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 770 0 0 {name=l172 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 3480 800 0 0 {name=l173 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3520 830 0 0 {name=l174 sig_type=std_logic lab=deg2_mx}
C {lab_pin.sym} 3520 800 0 0 {name=l175 sig_type=std_logic lab=gnd}
T {error pair, vref side} 3540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3220 1000 0 0 {name=RE1_mx w=0.5e-6 l=5.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3220 970 0 0 {name=l176 sig_type=std_logic lab=deg1_mx}
C {lab_pin.sym} 3220 1030 0 0 {name=l177 sig_type=std_logic lab=tail_mx}
T {3 kohm, less than the cb loops because the off units already hold this rail low in impedance} 3260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 1000 0 0 {name=RE2_mx w=0.5e-6 l=5.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 970 0 0 {name=l178 sig_type=std_logic lab=deg2_mx}
C {lab_pin.sym} 3520 1030 0 0 {name=l179 sig_type=std_logic lab=tail_mx}
C {sg13g2_pr/npn13G2.sym} 3350 1200 0 0 {name=QT_mx model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3370 1170 0 0 {name=l180 sig_type=std_logic lab=tail_mx}
C {lab_pin.sym} 3330 1200 0 0 {name=l181 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 3370 1230 0 0 {name=l182 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3370 1200 0 0 {name=l183 sig_type=std_logic lab=gnd}
T {20 uA tail} 3390 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 400 0 0 {name=MD_mx model=sg13_hv_pmos spiceprefix=X w=4u l=0.5u ng=1 m=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3520 370 0 0 {name=l184 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3480 400 0 0 {name=l185 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 3520 430 0 0 {name=l186 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 3520 400 0 0 {name=l187 sig_type=std_logic lab=vcc}
T {diode load keeps the gate node fast} 3540 380 0 0 0.2 0.2 {}
C {vsource.sym} 3700 500 0 0 {name=vbreak_mx value="0" savecurrent=false}
C {lab_pin.sym} 3700 470 0 0 {name=l188 sig_type=std_logic lab=drive_mx}
C {lab_pin.sym} 3700 530 0 0 {name=l189 sig_type=std_logic lab=gate_mx}
T {loop-break point} 3740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 400 0 0 {name=MP_mx model=sg13_hv_pmos spiceprefix=X w=160u l=0.5u ng=32 m=1 as=24.6p ad=24.6p ps=180u pd=180u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 370 0 0 {name=l190 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3880 400 0 0 {name=l191 sig_type=std_logic lab=gate_mx}
C {lab_pin.sym} 3920 430 0 0 {name=l192 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 3920 400 0 0 {name=l193 sig_type=std_logic lab=vcc}
T {short channel keeps the gate pole above the unity-gain frequency with 0.35 mA out} 3940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4100 700 0 0 {name=RU1 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 670 0 0 {name=l194 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 4100 730 0 0 {name=l195 sig_type=std_logic lab=ru1}
T {ten unit resistors of 133 kohm, because a unit resistor feeds two emitters and the replica is one emitter at a fifth of their current} 4140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4250 700 0 0 {name=RU2 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4250 670 0 0 {name=l196 sig_type=std_logic lab=ru1}
C {lab_pin.sym} 4250 730 0 0 {name=l197 sig_type=std_logic lab=ru2}
C {sg13g2_pr/rppd.sym} 4400 700 0 0 {name=RU3 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 670 0 0 {name=l198 sig_type=std_logic lab=ru2}
C {lab_pin.sym} 4400 730 0 0 {name=l199 sig_type=std_logic lab=ru3}
C {sg13g2_pr/rppd.sym} 4550 700 0 0 {name=RU4 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4550 670 0 0 {name=l200 sig_type=std_logic lab=ru3}
C {lab_pin.sym} 4550 730 0 0 {name=l201 sig_type=std_logic lab=ru4}
C {sg13g2_pr/rppd.sym} 4700 700 0 0 {name=RU5 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4700 670 0 0 {name=l202 sig_type=std_logic lab=ru4}
C {lab_pin.sym} 4700 730 0 0 {name=l203 sig_type=std_logic lab=ru5}
C {sg13g2_pr/rppd.sym} 4850 700 0 0 {name=RU6 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4850 670 0 0 {name=l204 sig_type=std_logic lab=ru5}
C {lab_pin.sym} 4850 730 0 0 {name=l205 sig_type=std_logic lab=ru6}
C {sg13g2_pr/rppd.sym} 5000 700 0 0 {name=RU7 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 670 0 0 {name=l206 sig_type=std_logic lab=ru6}
C {lab_pin.sym} 5000 730 0 0 {name=l207 sig_type=std_logic lab=ru7}
C {sg13g2_pr/rppd.sym} 5150 700 0 0 {name=RU8 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5150 670 0 0 {name=l208 sig_type=std_logic lab=ru7}
C {lab_pin.sym} 5150 730 0 0 {name=l209 sig_type=std_logic lab=ru8}
C {sg13g2_pr/rppd.sym} 5300 700 0 0 {name=RU9 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5300 670 0 0 {name=l210 sig_type=std_logic lab=ru8}
C {lab_pin.sym} 5300 730 0 0 {name=l211 sig_type=std_logic lab=ru9}
C {sg13g2_pr/rppd.sym} 5450 700 0 0 {name=RU10 w=0.5e-6 l=258.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5450 670 0 0 {name=l212 sig_type=std_logic lab=ru9}
C {lab_pin.sym} 5450 730 0 0 {name=l213 sig_type=std_logic lab=replica_base_mx}
C {sg13g2_pr/cap_cmim.sym} 4100 500 0 0 {name=CFF_mx model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 470 0 0 {name=l214 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 4100 530 0 0 {name=l215 sig_type=std_logic lab=replica_base_mx}
T {1 pF across the unit resistors, because their 1.33 Mohm against the replica base would add a pole near 1 MHz inside the loop} 4140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4100 1000 0 0 {name=QREP_mx model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4120 970 0 0 {name=l216 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4080 1000 0 0 {name=l217 sig_type=std_logic lab=replica_base_mx}
C {lab_pin.sym} 4120 1030 0 0 {name=l218 sig_type=std_logic lab=replica_e_mx}
C {lab_pin.sym} 4120 1000 0 0 {name=l219 sig_type=std_logic lab=gnd}
T {one emitter at 70 uA, a fifth of a unit} 4140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4120 1200 0 0 {name=ROFF_mx w=0.5e-6 l=1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 1170 0 0 {name=l220 sig_type=std_logic lab=replica_e_mx}
C {lab_pin.sym} 4120 1230 0 0 {name=l221 sig_type=std_logic lab=fb_mx}
T {adds the vbe difference between the replica and the real devices} 4160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4100 1400 0 0 {name=QK_mx model=npn13G2 spiceprefix=X Nx=7}
C {lab_pin.sym} 4120 1370 0 0 {name=l222 sig_type=std_logic lab=fb_mx}
C {lab_pin.sym} 4080 1400 0 0 {name=l223 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 4120 1430 0 0 {name=l224 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4120 1400 0 0 {name=l225 sig_type=std_logic lab=gnd}
T {70 uA replica sink} 4140 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 1300 0 0 {name=CR_mx model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4400 1270 0 0 {name=l226 sig_type=std_logic lab=vb_mx}
C {lab_pin.sym} 4400 1330 0 0 {name=l227 sig_type=std_logic lab=gnd}
T {20 pF makes the rail the dominant pole against the 6.6 kohm of the off units} 4440 1280 0 0 0.2 0.2 {}
