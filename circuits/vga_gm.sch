v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=x_a}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=x_b}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=gnd}
T {side a} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=la21 lab=x_a}
C {lab_pin.sym} 180 0 0 0 {name=la22 lab=base_a}
C {lab_pin.sym} 220 30 0 0 {name=la23 lab=emitter_a}
C {lab_pin.sym} 220 0 0 0 {name=la24 lab=gnd}
T {two Nx=1 units a side, drawn a b b a about one centre: the kit draws one area error an instance whatever its Nx, so two units halve the variance of the pair's capacitance} 60 -60 0 0 0.2 0.2 {}
T {0.875 mA a unit, near 345 GHz fT} 260 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base_a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emitter_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 140 0 0 {name=Rdegeneration_a w=8e-6 l=1.115e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 110 0 0 {name=l5 lab=emitter_a}
C {lab_pin.sym} 20 170 0 0 {name=l6 lab=tail_a}
T {45 ohm unbypassed sets the pair's transconductance near its resistor, so the gain ahead of it can rise while the peak current stays near 0.8 of bias at ss_cold, as with 27 ohm} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=Remitter_a w=5.6e-6 l=0.678e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 270 0 0 {name=l7 lab=tail_a}
C {lab_pin.sym} 20 330 0 0 {name=l8 lab=gnd}
T {44 ohm in series with 45 ohm gives 89 ohm, 0.16 V at 1.75 mA: the units keep 0.5 V of VCE under the tone at ss_hot, and less would slow the common mode's settling} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -100 0 0 {name=Cwire_x_a model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l9 lab=x_a}
C {lab_pin.sym} 500 -70 0 0 {name=l10 lab=gnd}
T {route to the matrix emitters} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 140 0 0 {name=Cwire_emitter_a model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 110 0 0 {name=l11 lab=emitter_a}
C {lab_pin.sym} 500 170 0 0 {name=l12 lab=gnd}
T {emitter route} 540 130 0 0 0.2 0.2 {}
T {side b} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 0 {name=lb21 lab=x_b}
C {lab_pin.sym} 980 0 0 0 {name=lb22 lab=base_b}
C {lab_pin.sym} 1020 30 0 0 {name=lb23 lab=emitter_b}
C {lab_pin.sym} 1020 0 0 0 {name=lb24 lab=gnd}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=x_b}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=base_b}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=emitter_b}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/rppd.sym} 820 140 0 0 {name=Rdegeneration_b w=8e-6 l=1.115e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 110 0 0 {name=l17 lab=emitter_b}
C {lab_pin.sym} 820 170 0 0 {name=l18 lab=tail_b}
C {sg13g2_pr/rppd.sym} 820 300 0 0 {name=Remitter_b w=5.6e-6 l=0.678e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=tail_b}
C {lab_pin.sym} 820 330 0 0 {name=l20 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 -100 0 0 {name=Cwire_x_b model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 0 {name=l21 lab=x_b}
C {lab_pin.sym} 1300 -70 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1300 140 0 0 {name=Cwire_emitter_b model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 110 0 0 {name=l23 lab=emitter_b}
C {lab_pin.sym} 1300 170 0 0 {name=l24 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 460 0 0 {name=Cbypass model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 430 0 0 {name=l25 lab=tail_a}
C {lab_pin.sym} 400 490 0 0 {name=l26 lab=tail_b}
T {3.75 pF across the tails bypasses the 44 ohm parts for the differential signal only, so common mode keeps its full degeneration} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -120 1 0 {name=Cseries_a model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -130 -120 0 0 {name=la31 lab=in_p}
C {lab_pin.sym} -70 -120 0 1 {name=la32 lab=base_a}
C {sg13g2_pr/rppd.sym} -100 -200 1 0 {name=Rbase_a w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} -130 -200 0 0 {name=la33 lab=in_p}
C {lab_pin.sym} -70 -200 0 1 {name=la34 lab=base_a}
C {sg13g2_pr/cap_cmim.sym} 700 -120 1 0 {name=Cseries_b model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 670 -120 0 0 {name=lb31 lab=in_n}
C {lab_pin.sym} 730 -120 0 1 {name=lb32 lab=base_b}
C {sg13g2_pr/rppd.sym} 700 -200 1 0 {name=Rbase_b w=0.5e-6 l=3.58e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 670 -200 0 0 {name=lb33 lab=in_n}
C {lab_pin.sym} 730 -200 0 1 {name=lb34 lab=base_b}
T {4 um square, about 25 fF: in series with the base it passes only part of the pair's capacitance to the interstage, so an area error detunes it less; the secondary of B_I and B_Q is retuned to hold the gain} -440 -150 0 0 0.2 0.2 {}
T {2 kohm (0.5 um by 3.58 um) carries the base current past the series capacitor and loads the interstage little} -440 -230 0 0 0.2 0.2 {}
