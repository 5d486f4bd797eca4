v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {lab_pin.sym} -400 -400 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {lab_pin.sym} -400 -360 0 0 {name=l2 sig_type=std_logic lab=in_n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=o_p}
C {lab_pin.sym} -400 -320 0 0 {name=l3 sig_type=std_logic lab=o_p}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=o_n}
C {lab_pin.sym} -400 -280 0 0 {name=l4 sig_type=std_logic lab=o_n}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vb_cb}
C {lab_pin.sym} -400 -240 0 0 {name=l5 sig_type=std_logic lab=vb_cb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=gnd}
C {lab_pin.sym} -400 -200 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -230 0 0 {name=l7 sig_type=std_logic lab=o_p}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 20 -170 0 0 {name=l9 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 -200 0 0 {name=l10 sig_type=std_logic lab=gnd}
T {two emitters like the ce device, so both run at the same density} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {2.0 mA at about 16 mA/um2, near the fT peak of npn13G2} 40 80 0 0 0.2 0.2 {}
C {ind.sym} 20 300 0 0 {name=Ldegeneration_p value=150p format="X@name @pinlist ind l=@value"}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 20 330 0 0 {name=l16 sig_type=std_logic lab=tap_p}
T {150 pH is the rf degeneration for the compression budget, noiseless, and its real input part terminates the summing node through the input balun} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 500 0 0 {name=R2 w=3e-6 l=0.83e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 470 0 0 {name=l17 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 20 530 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {95 ohm and the 5 ohm of the inductor give 0.2 V at 2.0 mA} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 500 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l19 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 220 530 0 0 {name=l20 sig_type=std_logic lab=gnd}
T {0.6 pF, 3 ohm at 79 GHz, bypasses the lower emitter resistor} 260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -200 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 420 -170 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {collector route to the output balun} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l23 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 420 30 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 200 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 230 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {base route from the input balun} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 400 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 sig_type=std_logic lab=emit_p}
C {lab_pin.sym} 420 430 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -230 0 0 {name=l29 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 880 -200 0 0 {name=l30 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 920 -170 0 0 {name=l31 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 920 -200 0 0 {name=l32 sig_type=std_logic lab=gnd}
T {two emitters like the ce device, so both run at the same density} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 70 0 0 {name=l33 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 880 100 0 0 {name=l34 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 920 130 0 0 {name=l35 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 920 100 0 0 {name=l36 sig_type=std_logic lab=gnd}
T {2.0 mA at about 16 mA/um2, near the fT peak of npn13G2} 940 80 0 0 0.2 0.2 {}
C {ind.sym} 920 300 0 0 {name=Ldegeneration_n value=150p format="X@name @pinlist ind l=@value"}
C {lab_pin.sym} 920 270 0 0 {name=l37 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 920 330 0 0 {name=l38 sig_type=std_logic lab=tap_n}
T {150 pH is the rf degeneration for the compression budget, noiseless, and its real input part terminates the summing node through the input balun} 960 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 500 0 0 {name=R4 w=3e-6 l=0.83e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 470 0 0 {name=l39 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 920 530 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {95 ohm and the 5 ohm of the inductor give 0.2 V at 2.0 mA} 960 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 500 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 470 0 0 {name=l41 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1120 530 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {0.6 pF, 3 ohm at 79 GHz, bypasses the lower emitter resistor} 1160 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l43 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1320 -170 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {collector route to the output balun} 1360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l45 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1320 30 0 0 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 200 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1320 230 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {base route from the input balun} 1360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 400 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l49 sig_type=std_logic lab=emit_n}
C {lab_pin.sym} 1320 430 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_rfcmim.sym} 1900 -200 0 0 {name=C11 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l51 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1900 -170 0 0 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1870 -200 0 0 {name=l53 sig_type=std_logic lab=gnd}
T {0.6 pF base bypass, holds the cb bases at ground for the common mode} 1940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l54 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1900 30 0 0 {name=l55 sig_type=std_logic lab=gnd}
