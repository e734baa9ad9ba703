v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* cml_latch.sch : HBT CML latch, clock on the lower level
* ------------------------------------------------------------------------} -480 -760 0 0 0.3 0.3 {}
C {ipin.sym} -480 -640 0 0 {name=p1 lab=d_p}
C {ipin.sym} -480 -610 0 0 {name=p2 lab=d_n}
C {ipin.sym} -480 -580 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -480 -550 0 0 {name=p4 lab=ck_n}
C {opin.sym} -480 -520 0 0 {name=p5 lab=q_p}
C {opin.sym} -480 -490 0 0 {name=p6 lab=q_n}
C {ipin.sym} -480 -460 0 0 {name=p7 lab=nbias}
C {iopin.sym} -480 -430 0 0 {name=p8 lab=vcc}
C {iopin.sym} -480 -400 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 520 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 180 130 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 600 130 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 260 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=\{units\}}
C {sg13g2_pr/rppd.sym} 660 -240 0 0 {name=R1 w=1e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=\{units\}}
C {sg13g2_pr/rppd.sym} 120 -240 0 1 {name=R2 w=1e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=\{units\}}
C {sg13g2_pr/cap_cpara.sym} 760 -90 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 20 -90 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 40 100 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 740 100 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 540 290 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
N -60 -300 780 -300 {}
C {lab_pin.sym} -60 -300 0 0 {name=l1 lab=vcc}
N -60 340 780 340 {}
C {lab_pin.sym} -60 340 0 0 {name=l2 lab=vss}
N 120 -300 120 -270 {}
N 660 -300 660 -270 {}
T {one 504 ohm strip a unit, 126 ohm at four} 800 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=d_p}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=d_n}
T {data pair, 2 mA near peak fT} -140 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 660 0 2 0 {name=l8 lab=vss}
T {hold pair, same size as data} 690 38 0 0 0.2 0.2 {}
N 120 -210 120 -30 {}
N 120 -120 500 -120 {}
N 500 -120 500 -30 {}
N 660 -210 660 -30 {}
N 660 -150 280 -150 {}
N 280 -150 280 -30 {}
N 540 0 540 -60 {}
N 540 -60 660 -60 {}
N 620 0 620 -90 {}
N 620 -90 500 -90 {}
C {lab_pin.sym} 120 -180 0 0 {name=l9 lab=q_n}
C {lab_pin.sym} 660 -180 2 0 {name=l10 lab=q_p}
N 120 30 280 30 {}
N 500 30 660 30 {}
C {lab_pin.sym} 200 130 2 0 {name=l11 lab=vss}
C {lab_pin.sym} 580 130 0 0 {name=l12 lab=vss}
N 200 30 200 100 {}
N 580 30 580 100 {}
C {lab_wire.sym} 200 65 3 0 {name=w1 lab=track}
C {lab_wire.sym} 580 65 3 0 {name=w2 lab=hold}
C {lab_pin.sym} 160 130 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 620 130 2 0 {name=l14 lab=ck_n}
T {clock pair, two emitters for low re} 220 170 0 0 0.2 0.2 {}
N 200 160 200 200 {}
N 200 200 580 200 {}
N 580 200 580 160 {}
N 390 260 390 290 {}
N 390 200 390 230 {}
N 390 290 390 340 {}
C {lab_wire.sym} 480 200 0 0 {name=w3 lab=tail}
C {lab_pin.sym} 350 260 0 0 {name=l15 lab=nbias}
T {units of the replica tail, four by default} 20 275 0 0 0.2 0.2 {}
N 120 -150 20 -150 {}
N 20 -150 20 -120 {}
C {lab_pin.sym} 20 -60 0 0 {name=l16 lab=vss}
N 660 -120 760 -120 {}
C {lab_pin.sym} 760 -60 2 0 {name=l17 lab=vss}
T {output wiring} 850 -95 0 0 0.2 0.2 {}
N 200 70 40 70 {}
C {lab_pin.sym} 40 130 0 0 {name=l18 lab=vss}
N 390 230 540 230 {}
N 540 230 540 260 {}
C {lab_pin.sym} 540 320 0 0 {name=l19 lab=vss}
N 580 70 740 70 {}
C {lab_pin.sym} 740 130 2 0 {name=l20 lab=vss}
