v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* cml_latch.sch : HBT CML latch, clock on the lower level
* ------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d_p}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=d_n}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ck_p}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ck_n}
C {opin.sym} -400 -220 0 0 {name=p5 lab=q_p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q_n}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=nbias}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=vcc}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=track}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {data pair, 2 mA near peak fT} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=q_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=d_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=track}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=q_n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=q_p}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=hold}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {hold pair, same size as data} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=q_p}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=q_n}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=track}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ck_p}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
T {clock pair, two emitters for low re} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=ck_n}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=4}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
T {four units, 2 mA tail} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=q_p}
T {150 ohm, 0.3 V at 2 mA} 1430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=4e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 0 330 0 0 {name=l32 lab=q_n}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 200 270 0 0 {name=l33 lab=q_p}
C {lab_pin.sym} 200 330 0 0 {name=l34 lab=vss}
T {output wiring} 230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 400 270 0 0 {name=l35 lab=q_n}
C {lab_pin.sym} 400 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 600 270 0 0 {name=l37 lab=track}
C {lab_pin.sym} 600 330 0 0 {name=l38 lab=vss}
T {emitter nodes} 630 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
C {lab_pin.sym} 800 270 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 800 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1000 270 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 1000 330 0 0 {name=l42 lab=vss}
T {tail wiring} 1030 340 0 0 0.2 0.2 {}
