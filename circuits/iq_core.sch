v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=b1}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=b2}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=c1}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=c2}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=e1}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=e2}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=e3}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=e4}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=c3}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=c4}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=b3}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=b4}
C {iopin.sym} -600 -120 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=b1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {input stage, Nx=2 at 2.0 mA sets gm and keeps the collector impedance high} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=c2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=b2}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=e2}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=gnd}
T {isolated port, Nx=2 matches Q1 so the coupler sees equal collectors at p1 and p4} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=c3}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=b3}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=e3}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=gnd}
T {through port CB, Nx=2 at 2.0 mA gives about 33 ohm at the emitter} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -430 0 0 {name=l13 lab=c4}
C {lab_pin.sym} 380 -400 0 0 {name=l14 lab=b4}
C {lab_pin.sym} 420 -370 0 0 {name=l15 lab=e4}
C {lab_pin.sym} 420 -400 0 0 {name=l16 lab=gnd}
T {coupled port CB, Nx=2 matches Q3 for I and Q balance} 460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 0 -700 0 0 {name=C3 model=cap_rfcmim w=16e-6 l=16e-6 wfeed=10e-6 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 0 {name=l17 lab=b3}
C {lab_pin.sym} 0 -670 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} -30 -700 0 0 {name=l19 lab=gnd}
T {base bypass at its own transistor, series resonant near 79 GHz so the CB base stays grounded} 40 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 400 -700 0 0 {name=C4 model=cap_rfcmim w=16e-6 l=16e-6 wfeed=10e-6 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 0 {name=l20 lab=b4}
C {lab_pin.sym} 400 -670 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 370 -700 0 0 {name=l22 lab=gnd}
T {base bypass at its own transistor, series resonant near 79 GHz so the CB base stays grounded} 440 -720 0 0 0.2 0.2 {}
