v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* delay_rep.sch : clock-to-Q replica for the delayed data
* ------------------------------------------------------------------------} -480 -840 0 0 0.3 0.3 {}
C {ipin.sym} -480 -720 0 0 {name=p1 lab=in_p}
C {ipin.sym} -480 -690 0 0 {name=p2 lab=in_n}
C {opin.sym} -480 -660 0 0 {name=p3 lab=out_p}
C {opin.sym} -480 -630 0 0 {name=p4 lab=out_n}
C {ipin.sym} -480 -600 0 0 {name=p5 lab=nbias}
C {ipin.sym} -480 -570 0 0 {name=p6 lab=qbias}
C {iopin.sym} -480 -540 0 0 {name=p7 lab=vcc}
C {iopin.sym} -480 -510 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 -150 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -150 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=RS1 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 200 0 1 {name=RS2 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1620 0 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1420 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 130 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1540 130 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=10u l=0.3u ng=2 m=4}
C {sg13g2_pr/rppd.sym} 1600 -330 0 0 {name=R1 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1020 -250 0 0 {name=R2 w=4e-6 l=1.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1310 -100 0 0 {name=R3 w=1e-6 l=5.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1310 280 0 0 {name=R4 w=1e-6 l=42.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 1700 -150 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 1100 -140 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 940 100 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 1680 100 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 1020 260 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 600 -60 0 0 {name=C6 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 800 -60 0 0 {name=C7 model=cparasitic spiceprefix=X C=3f}
N 400 -400 1640 -400 {}
C {lab_pin.sym} 400 -400 0 0 {name=l1 lab=vcc}
N 400 360 1640 360 {}
C {lab_pin.sym} 400 360 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 520 -150 2 0 {name=l9 lab=vss}
N 520 -180 520 -200 {}
C {lab_pin.sym} 520 -200 2 0 {name=l10 lab=vcc}
N 480 -150 480 -230 {}
C {lab_pin.sym} 480 -230 0 0 {name=l3 lab=in_p}
C {lab_pin.sym} 520 0 2 0 {name=l11 lab=vss}
N 520 -120 520 -30 {}
C {lab_pin.sym} 480 0 0 0 {name=l12 lab=qbias}
C {lab_pin.sym} 520 -50 2 0 {name=l13 lab=low_p}
N 520 30 520 270 {}
N 520 330 520 360 {}
C {lab_wire.sym} 520 38 3 0 {name=w5 lab=sink_p}
N 520 -90 600 -90 {}
C {lab_pin.sym} 600 -30 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 720 -150 2 0 {name=l15 lab=vss}
N 720 -180 720 -200 {}
C {lab_pin.sym} 720 -200 2 0 {name=l16 lab=vcc}
N 680 -150 680 -260 {}
C {lab_pin.sym} 680 -260 0 0 {name=l4 lab=in_n}
C {lab_pin.sym} 720 0 2 0 {name=l17 lab=vss}
N 720 -120 720 -30 {}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=qbias}
C {lab_pin.sym} 720 -50 2 0 {name=l19 lab=low_n}
N 720 30 720 170 {}
N 720 230 720 360 {}
C {lab_wire.sym} 720 38 3 0 {name=w6 lab=sink_n}
N 720 -90 800 -90 {}
C {lab_pin.sym} 800 -30 2 0 {name=l20 lab=vss}
T {followers on the data pins, with no data-level
stage, because the flop samples within 0.5 ps
of its clock crossing} 150 -190 0 0 0.2 0.2 {}
T {sink, two qbias units} 530 35 0 0 0.2 0.2 {}
T {250 ohm} 740 190 0 0 0.2 0.2 {}
N 1020 -400 1020 -280 {}
N 1600 -400 1600 -360 {}
T {126 ohm as the latch} 1700 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 0 2 0 {name=l21 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1440 0 2 0 {name=l23 lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1640 0 2 0 {name=l26 lab=vcc}
N 1020 -220 1020 -30 {}
N 1020 -200 1440 -200 {}
N 1440 -200 1440 -30 {}
N 1600 -300 1600 -30 {}
N 1600 -230 1180 -230 {}
N 1180 -230 1180 -30 {}
C {lab_pin.sym} 1020 -130 0 0 {name=l27 lab=out_n}
C {lab_pin.sym} 1600 -130 2 0 {name=l28 lab=out_p}
T {upper pairs held static} 1125 42 0 0 0.2 0.2 {}
N 1310 -130 1310 -160 {}
C {lab_pin.sym} 1310 -160 0 0 {name=l29 lab=vcc}
N 1310 -70 1310 250 {}
N 1310 310 1310 360 {}
N 1220 0 1310 0 {}
N 1310 0 1400 0 {}
C {lab_wire.sym} 1310 100 3 0 {name=w7 lab=static_low}
T {static base 0.3 V below vcc} 1400 -125 0 0 0.2 0.2 {}
T {11 kohm, 0.2 mA} 1400 240 0 0 0.2 0.2 {}
N 1020 30 1180 30 {}
N 1440 30 1600 30 {}
C {lab_pin.sym} 1100 130 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 1520 130 0 0 {name=l31 lab=vss}
N 1100 30 1100 100 {}
N 1520 30 1520 100 {}
C {lab_pin.sym} 1060 130 0 0 {name=l32 lab=low_p}
C {lab_pin.sym} 1560 130 2 0 {name=l33 lab=low_n}
T {lower pair as the latch clock pair} 1580 170 0 0 0.2 0.2 {}
N 1100 160 1100 200 {}
N 1100 200 1520 200 {}
N 1520 200 1520 160 {}
N 1220 260 1220 290 {}
N 1220 200 1220 230 {}
N 1220 290 1220 360 {}
C {lab_wire.sym} 1460 200 0 0 {name=w8 lab=tail}
C {lab_pin.sym} 1180 260 0 0 {name=l34 lab=nbias}
T {four units, 2 mA as the latch} 1040 300 0 0 0.2 0.2 {}
N 1100 -200 1100 -170 {}
C {lab_pin.sym} 1100 -110 2 0 {name=l38 lab=vss}
N 1600 -200 1700 -200 {}
N 1700 -200 1700 -180 {}
C {lab_pin.sym} 1700 -120 2 0 {name=l39 lab=vss}
N 1100 70 940 70 {}
C {lab_pin.sym} 940 130 0 0 {name=l40 lab=vss}
C {lab_wire.sym} 1060 70 0 0 {name=w9 lab=track}
N 1520 70 1680 70 {}
C {lab_pin.sym} 1680 130 2 0 {name=l41 lab=vss}
C {lab_wire.sym} 1640 70 0 0 {name=w10 lab=hold}
N 1100 200 1020 200 {}
N 1020 200 1020 230 {}
C {lab_pin.sym} 1020 290 0 0 {name=l42 lab=vss}
T {wire estimates} 1720 -95 0 0 0.2 0.2 {}
