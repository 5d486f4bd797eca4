v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=x_a}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=x_b}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=out_p}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vb_mx}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=off0}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=off1}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=off2}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=off3}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=off4}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=off5}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=off6}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=off7}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=off8}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=vcc}
C {iopin.sym} -400 0 0 0 {name=p16 lab=gnd}
T {units are named by group, destination and index} -400 -680 0 0 0.2 0.2 {}
T {unit ap1} -40 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qap1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base_ap1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {Nx=1 at 0.35 mA, a fifth of a side} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qap1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=out_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=base_ap1}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=x_b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} -140 -80 0 0 {name=Rap1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 -110 0 0 {name=l9 lab=vb_mx}
C {lab_pin.sym} -140 -50 0 0 {name=l10 lab=base_ap1}
T {133 kohm holds the twenty off units of both VGAs to 0.35 mA} -100 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 140 0 0 {name=Map1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 110 0 0 {name=l11 lab=base_ap1}
C {lab_pin.sym} -160 140 0 0 {name=l12 lab=off0}
C {lab_pin.sym} -120 170 0 0 {name=l13 lab=gnd}
C {lab_pin.sym} -120 140 0 0 {name=l14 lab=gnd}
T {w=1 um holds an off base near 80 mV against 16 uA and adds about 1 fF} -80 130 0 0 0.2 0.2 {}
T {unit ap2} -40 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Qap2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 0 {name=l17 lab=out_p}
C {lab_pin.sym} -20 500 0 0 {name=l18 lab=base_ap2}
C {lab_pin.sym} 20 530 0 0 {name=l19 lab=x_a}
C {lab_pin.sym} 20 500 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Qap2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=base_ap2}
C {lab_pin.sym} 220 530 0 0 {name=l23 lab=x_b}
C {lab_pin.sym} 220 500 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/rppd.sym} -140 420 0 0 {name=Rap2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -140 390 0 0 {name=l25 lab=vb_mx}
C {lab_pin.sym} -140 450 0 0 {name=l26 lab=base_ap2}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 640 0 0 {name=Map2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -120 610 0 0 {name=l27 lab=base_ap2}
C {lab_pin.sym} -160 640 0 0 {name=l28 lab=off0}
C {lab_pin.sym} -120 670 0 0 {name=l29 lab=gnd}
C {lab_pin.sym} -120 640 0 0 {name=l30 lab=gnd}
T {unit an1} 660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=Qan1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=base_an1}
C {lab_pin.sym} 720 30 0 0 {name=l35 lab=x_a}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Qan1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=base_an1}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=x_b}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/rppd.sym} 560 -80 0 0 {name=Ran1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -110 0 0 {name=l41 lab=vb_mx}
C {lab_pin.sym} 560 -50 0 0 {name=l42 lab=base_an1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 140 0 0 {name=Man1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 110 0 0 {name=l43 lab=base_an1}
C {lab_pin.sym} 540 140 0 0 {name=l44 lab=off1}
C {lab_pin.sym} 580 170 0 0 {name=l45 lab=gnd}
C {lab_pin.sym} 580 140 0 0 {name=l46 lab=gnd}
T {unit an2} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 500 0 0 {name=Qan2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 470 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} 680 500 0 0 {name=l50 lab=base_an2}
C {lab_pin.sym} 720 530 0 0 {name=l51 lab=x_a}
C {lab_pin.sym} 720 500 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Qan2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 470 0 0 {name=l53 lab=out_p}
C {lab_pin.sym} 880 500 0 0 {name=l54 lab=base_an2}
C {lab_pin.sym} 920 530 0 0 {name=l55 lab=x_b}
C {lab_pin.sym} 920 500 0 0 {name=l56 lab=gnd}
C {sg13g2_pr/rppd.sym} 560 420 0 0 {name=Ran2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 390 0 0 {name=l57 lab=vb_mx}
C {lab_pin.sym} 560 450 0 0 {name=l58 lab=base_an2}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 640 0 0 {name=Man2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 610 0 0 {name=l59 lab=base_an2}
C {lab_pin.sym} 540 640 0 0 {name=l60 lab=off1}
C {lab_pin.sym} 580 670 0 0 {name=l61 lab=gnd}
C {lab_pin.sym} 580 640 0 0 {name=l62 lab=gnd}
T {unit ad1} 1360 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Qad1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 1380 0 0 0 {name=l66 lab=base_ad1}
C {lab_pin.sym} 1420 30 0 0 {name=l67 lab=x_a}
C {lab_pin.sym} 1420 0 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Qad1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 1580 0 0 0 {name=l70 lab=base_ad1}
C {lab_pin.sym} 1620 30 0 0 {name=l71 lab=x_b}
C {lab_pin.sym} 1620 0 0 0 {name=l72 lab=gnd}
C {sg13g2_pr/rppd.sym} 1260 -80 0 0 {name=Rad1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -110 0 0 {name=l73 lab=vb_mx}
C {lab_pin.sym} 1260 -50 0 0 {name=l74 lab=base_ad1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 140 0 0 {name=Mad1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 110 0 0 {name=l75 lab=base_ad1}
C {lab_pin.sym} 1240 140 0 0 {name=l76 lab=off2}
C {lab_pin.sym} 1280 170 0 0 {name=l77 lab=gnd}
C {lab_pin.sym} 1280 140 0 0 {name=l78 lab=gnd}
T {unit ad2} 1360 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 500 0 0 {name=Qad2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 470 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1380 500 0 0 {name=l82 lab=base_ad2}
C {lab_pin.sym} 1420 530 0 0 {name=l83 lab=x_a}
C {lab_pin.sym} 1420 500 0 0 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 500 0 0 {name=Qad2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 470 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 1580 500 0 0 {name=l86 lab=base_ad2}
C {lab_pin.sym} 1620 530 0 0 {name=l87 lab=x_b}
C {lab_pin.sym} 1620 500 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/rppd.sym} 1260 420 0 0 {name=Rad2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 390 0 0 {name=l89 lab=vb_mx}
C {lab_pin.sym} 1260 450 0 0 {name=l90 lab=base_ad2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=Mad2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 610 0 0 {name=l91 lab=base_ad2}
C {lab_pin.sym} 1240 640 0 0 {name=l92 lab=off2}
C {lab_pin.sym} 1280 670 0 0 {name=l93 lab=gnd}
C {lab_pin.sym} 1280 640 0 0 {name=l94 lab=gnd}
T {unit bp1} 2060 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Qbp1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l97 lab=out_p}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=base_bp1}
C {lab_pin.sym} 2120 30 0 0 {name=l99 lab=x_a}
C {lab_pin.sym} 2120 0 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=Qbp1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 -30 0 0 {name=l101 lab=out_n}
C {lab_pin.sym} 2280 0 0 0 {name=l102 lab=base_bp1}
C {lab_pin.sym} 2320 30 0 0 {name=l103 lab=x_b}
C {lab_pin.sym} 2320 0 0 0 {name=l104 lab=gnd}
C {sg13g2_pr/rppd.sym} 1960 -80 0 0 {name=Rbp1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -110 0 0 {name=l105 lab=vb_mx}
C {lab_pin.sym} 1960 -50 0 0 {name=l106 lab=base_bp1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 140 0 0 {name=Mbp1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 110 0 0 {name=l107 lab=base_bp1}
C {lab_pin.sym} 1940 140 0 0 {name=l108 lab=off3}
C {lab_pin.sym} 1980 170 0 0 {name=l109 lab=gnd}
C {lab_pin.sym} 1980 140 0 0 {name=l110 lab=gnd}
T {unit bp2} 2060 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 500 0 0 {name=Qbp2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 470 0 0 {name=l113 lab=out_p}
C {lab_pin.sym} 2080 500 0 0 {name=l114 lab=base_bp2}
C {lab_pin.sym} 2120 530 0 0 {name=l115 lab=x_a}
C {lab_pin.sym} 2120 500 0 0 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2300 500 0 0 {name=Qbp2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2320 470 0 0 {name=l117 lab=out_n}
C {lab_pin.sym} 2280 500 0 0 {name=l118 lab=base_bp2}
C {lab_pin.sym} 2320 530 0 0 {name=l119 lab=x_b}
C {lab_pin.sym} 2320 500 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/rppd.sym} 1960 420 0 0 {name=Rbp2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 390 0 0 {name=l121 lab=vb_mx}
C {lab_pin.sym} 1960 450 0 0 {name=l122 lab=base_bp2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 640 0 0 {name=Mbp2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 610 0 0 {name=l123 lab=base_bp2}
C {lab_pin.sym} 1940 640 0 0 {name=l124 lab=off3}
C {lab_pin.sym} 1980 670 0 0 {name=l125 lab=gnd}
C {lab_pin.sym} 1980 640 0 0 {name=l126 lab=gnd}
T {unit bn1} 2760 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Qbn1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 0 {name=l129 lab=out_n}
C {lab_pin.sym} 2780 0 0 0 {name=l130 lab=base_bn1}
C {lab_pin.sym} 2820 30 0 0 {name=l131 lab=x_a}
C {lab_pin.sym} 2820 0 0 0 {name=l132 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Qbn1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l133 lab=out_p}
C {lab_pin.sym} 2980 0 0 0 {name=l134 lab=base_bn1}
C {lab_pin.sym} 3020 30 0 0 {name=l135 lab=x_b}
C {lab_pin.sym} 3020 0 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/rppd.sym} 2660 -80 0 0 {name=Rbn1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 -110 0 0 {name=l137 lab=vb_mx}
C {lab_pin.sym} 2660 -50 0 0 {name=l138 lab=base_bn1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 140 0 0 {name=Mbn1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2680 110 0 0 {name=l139 lab=base_bn1}
C {lab_pin.sym} 2640 140 0 0 {name=l140 lab=off4}
C {lab_pin.sym} 2680 170 0 0 {name=l141 lab=gnd}
C {lab_pin.sym} 2680 140 0 0 {name=l142 lab=gnd}
T {unit bn2} 2760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 500 0 0 {name=Qbn2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 470 0 0 {name=l145 lab=out_n}
C {lab_pin.sym} 2780 500 0 0 {name=l146 lab=base_bn2}
C {lab_pin.sym} 2820 530 0 0 {name=l147 lab=x_a}
C {lab_pin.sym} 2820 500 0 0 {name=l148 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3000 500 0 0 {name=Qbn2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 470 0 0 {name=l149 lab=out_p}
C {lab_pin.sym} 2980 500 0 0 {name=l150 lab=base_bn2}
C {lab_pin.sym} 3020 530 0 0 {name=l151 lab=x_b}
C {lab_pin.sym} 3020 500 0 0 {name=l152 lab=gnd}
C {sg13g2_pr/rppd.sym} 2660 420 0 0 {name=Rbn2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 390 0 0 {name=l153 lab=vb_mx}
C {lab_pin.sym} 2660 450 0 0 {name=l154 lab=base_bn2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 640 0 0 {name=Mbn2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2680 610 0 0 {name=l155 lab=base_bn2}
C {lab_pin.sym} 2640 640 0 0 {name=l156 lab=off4}
C {lab_pin.sym} 2680 670 0 0 {name=l157 lab=gnd}
C {lab_pin.sym} 2680 640 0 0 {name=l158 lab=gnd}
T {unit bd1} 3460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 0 {name=Qbd1_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l161 lab=vcc}
C {lab_pin.sym} 3480 0 0 0 {name=l162 lab=base_bd1}
C {lab_pin.sym} 3520 30 0 0 {name=l163 lab=x_a}
C {lab_pin.sym} 3520 0 0 0 {name=l164 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3700 0 0 0 {name=Qbd1_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 -30 0 0 {name=l165 lab=vcc}
C {lab_pin.sym} 3680 0 0 0 {name=l166 lab=base_bd1}
C {lab_pin.sym} 3720 30 0 0 {name=l167 lab=x_b}
C {lab_pin.sym} 3720 0 0 0 {name=l168 lab=gnd}
C {sg13g2_pr/rppd.sym} 3360 -80 0 0 {name=Rbd1 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -110 0 0 {name=l169 lab=vb_mx}
C {lab_pin.sym} 3360 -50 0 0 {name=l170 lab=base_bd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 140 0 0 {name=Mbd1 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 110 0 0 {name=l171 lab=base_bd1}
C {lab_pin.sym} 3340 140 0 0 {name=l172 lab=off5}
C {lab_pin.sym} 3380 170 0 0 {name=l173 lab=gnd}
C {lab_pin.sym} 3380 140 0 0 {name=l174 lab=gnd}
T {unit bd2} 3460 320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 500 0 0 {name=Qbd2_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 470 0 0 {name=l177 lab=vcc}
C {lab_pin.sym} 3480 500 0 0 {name=l178 lab=base_bd2}
C {lab_pin.sym} 3520 530 0 0 {name=l179 lab=x_a}
C {lab_pin.sym} 3520 500 0 0 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3700 500 0 0 {name=Qbd2_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3720 470 0 0 {name=l181 lab=vcc}
C {lab_pin.sym} 3680 500 0 0 {name=l182 lab=base_bd2}
C {lab_pin.sym} 3720 530 0 0 {name=l183 lab=x_b}
C {lab_pin.sym} 3720 500 0 0 {name=l184 lab=gnd}
C {sg13g2_pr/rppd.sym} 3360 420 0 0 {name=Rbd2 w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 390 0 0 {name=l185 lab=vb_mx}
C {lab_pin.sym} 3360 450 0 0 {name=l186 lab=base_bd2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 640 0 0 {name=Mbd2 l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 610 0 0 {name=l187 lab=base_bd2}
C {lab_pin.sym} 3340 640 0 0 {name=l188 lab=off5}
C {lab_pin.sym} 3380 670 0 0 {name=l189 lab=gnd}
C {lab_pin.sym} 3380 640 0 0 {name=l190 lab=gnd}
T {unit cp} 4160 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Qcp_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 0 {name=l193 lab=out_p}
C {lab_pin.sym} 4180 0 0 0 {name=l194 lab=base_cp}
C {lab_pin.sym} 4220 30 0 0 {name=l195 lab=x_a}
C {lab_pin.sym} 4220 0 0 0 {name=l196 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=Qcp_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 0 {name=l197 lab=out_n}
C {lab_pin.sym} 4380 0 0 0 {name=l198 lab=base_cp}
C {lab_pin.sym} 4420 30 0 0 {name=l199 lab=x_b}
C {lab_pin.sym} 4420 0 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/rppd.sym} 4060 -80 0 0 {name=Rcp w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4060 -110 0 0 {name=l201 lab=vb_mx}
C {lab_pin.sym} 4060 -50 0 0 {name=l202 lab=base_cp}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 140 0 0 {name=Mcp l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4080 110 0 0 {name=l203 lab=base_cp}
C {lab_pin.sym} 4040 140 0 0 {name=l204 lab=off6}
C {lab_pin.sym} 4080 170 0 0 {name=l205 lab=gnd}
C {lab_pin.sym} 4080 140 0 0 {name=l206 lab=gnd}
T {unit cn} 4860 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4900 0 0 0 {name=Qcn_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4920 -30 0 0 {name=l209 lab=out_n}
C {lab_pin.sym} 4880 0 0 0 {name=l210 lab=base_cn}
C {lab_pin.sym} 4920 30 0 0 {name=l211 lab=x_a}
C {lab_pin.sym} 4920 0 0 0 {name=l212 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5100 0 0 0 {name=Qcn_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5120 -30 0 0 {name=l213 lab=out_p}
C {lab_pin.sym} 5080 0 0 0 {name=l214 lab=base_cn}
C {lab_pin.sym} 5120 30 0 0 {name=l215 lab=x_b}
C {lab_pin.sym} 5120 0 0 0 {name=l216 lab=gnd}
C {sg13g2_pr/rppd.sym} 4760 -80 0 0 {name=Rcn w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4760 -110 0 0 {name=l217 lab=vb_mx}
C {lab_pin.sym} 4760 -50 0 0 {name=l218 lab=base_cn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4760 140 0 0 {name=Mcn l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4780 110 0 0 {name=l219 lab=base_cn}
C {lab_pin.sym} 4740 140 0 0 {name=l220 lab=off7}
C {lab_pin.sym} 4780 170 0 0 {name=l221 lab=gnd}
C {lab_pin.sym} 4780 140 0 0 {name=l222 lab=gnd}
T {unit cd} 5560 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 0 0 0 {name=Qcd_a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5620 -30 0 0 {name=l225 lab=vcc}
C {lab_pin.sym} 5580 0 0 0 {name=l226 lab=base_cd}
C {lab_pin.sym} 5620 30 0 0 {name=l227 lab=x_a}
C {lab_pin.sym} 5620 0 0 0 {name=l228 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5800 0 0 0 {name=Qcd_b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5820 -30 0 0 {name=l229 lab=vcc}
C {lab_pin.sym} 5780 0 0 0 {name=l230 lab=base_cd}
C {lab_pin.sym} 5820 30 0 0 {name=l231 lab=x_b}
C {lab_pin.sym} 5820 0 0 0 {name=l232 lab=gnd}
C {sg13g2_pr/rppd.sym} 5460 -80 0 0 {name=Rcd w=0.5e-6 l=262e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -110 0 0 {name=l233 lab=vb_mx}
C {lab_pin.sym} 5460 -50 0 0 {name=l234 lab=base_cd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5460 140 0 0 {name=Mcd l=0.45u w=1.0u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.29p ad=0.29p ps=2.58u pd=2.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5480 110 0 0 {name=l235 lab=base_cd}
C {lab_pin.sym} 5440 140 0 0 {name=l236 lab=off8}
C {lab_pin.sym} 5480 170 0 0 {name=l237 lab=gnd}
C {lab_pin.sym} 5480 140 0 0 {name=l238 lab=gnd}
