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
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vb_in}
C {lab_pin.sym} -400 -240 0 0 {name=l5 sig_type=std_logic lab=vb_in}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vb_cb}
C {lab_pin.sym} -400 -200 0 0 {name=l6 sig_type=std_logic lab=vb_cb}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=gnd}
C {lab_pin.sym} -400 -160 0 0 {name=l7 sig_type=std_logic lab=gnd}
T {common-base input pair: the summing-node current enters the emitters through the input balun, so the gain is set by the balun's turns and the output load, not by fT} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -230 0 0 {name=l8 sig_type=std_logic lab=o_p}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 20 -170 0 0 {name=l10 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 20 -200 0 0 {name=l11 sig_type=std_logic lab=gnd}
T {cascode, two emitters like the input device, so both run at the same density} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 70 0 0 {name=l12 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} -20 100 0 0 {name=l13 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 100 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {2.0 mA at about 16 mA/um2, near the fT peak of npn13G2, gives a 13 ohm emitter} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -230 0 0 {name=l16 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 880 -200 0 0 {name=l17 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 920 -170 0 0 {name=l18 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 920 -200 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {cascode, two emitters like the input device, so both run at the same density} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 70 0 0 {name=l20 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 880 100 0 0 {name=l21 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 920 130 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 920 100 0 0 {name=l23 sig_type=std_logic lab=gnd}
T {2.0 mA at about 16 mA/um2, near the fT peak of npn13G2, gives a 13 ohm emitter} 940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1900 100 0 0 {name=C1 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l24 sig_type=std_logic lab=vb_in}
C {lab_pin.sym} 1900 130 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1870 100 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {0.6 pF base bypass beside the input pair, so the bases stay grounded at 79 GHz} 1940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 1900 -200 0 0 {name=C2 model=cap_rfcmim w=20e-6 l=20e-6 wfeed=5e-6 spiceprefix=X}
C {lab_pin.sym} 1900 -230 0 0 {name=l27 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1900 -170 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1870 -200 0 0 {name=l29 sig_type=std_logic lab=gnd}
T {0.6 pF base bypass, holds the cascode bases at ground} 1940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 -200 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l30 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 420 -170 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {collector route to the output balun} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l32 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 420 30 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 420 200 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l34 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {emitter route from the input balun} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 -200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l36 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1320 -170 0 0 {name=l37 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l38 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1320 30 0 0 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1320 200 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l40 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1320 230 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 300 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1900 270 0 0 {name=l42 sig_type=std_logic lab=vb_cb}
C {lab_pin.sym} 1900 330 0 0 {name=l43 sig_type=std_logic lab=gnd}
