v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lim_buf.sch : two-stage CML limiter to the data level
* ------------------------------------------------------------------------} -480 -780 0 0 0.3 0.3 {}
C {ipin.sym} -480 -660 0 0 {name=p1 lab=in_p}
C {ipin.sym} -480 -630 0 0 {name=p2 lab=in_n}
C {opin.sym} -480 -600 0 0 {name=p3 lab=out_p}
C {opin.sym} -480 -570 0 0 {name=p4 lab=out_n}
C {ipin.sym} -480 -540 0 0 {name=p5 lab=qbias}
C {iopin.sym} -480 -510 0 0 {name=p6 lab=vcc}
C {iopin.sym} -480 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 120 -240 0 1 {name=R1 model=rppd spiceprefix=X w=2e-6 l=0.81e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 280 -320 0 1 {name=R2 model=rppd spiceprefix=X w=2e-6 l=0.81e-6 b=0 m=1 body=vss}
C {sg13g2_pr/npn13G2.sym} 180 110 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 200 230 0 1 {name=R3 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/cap_cpara.sym} 340 100 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 800 0 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 620 -320 0 0 {name=R5 model=rppd spiceprefix=X w=2e-6 l=0.81e-6 b=0 m=1 body=vss}
C {sg13g2_pr/rppd.sym} 780 -240 0 0 {name=R6 model=rppd spiceprefix=X w=2e-6 l=0.81e-6 b=0 m=1 body=vss}
C {sg13g2_pr/npn13G2.sym} 680 110 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 700 230 0 0 {name=R7 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {sg13g2_pr/cap_cpara.sym} 840 100 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 440 0 0 0 {name=C10 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 200 -170 0 0 {name=C11 model=cparasitic spiceprefix=X C=3f}
C {sg13g2_pr/cap_cpara.sym} 940 -90 0 0 {name=C12 model=cparasitic spiceprefix=X C=10f}
C {sg13g2_pr/cap_cpara.sym} 700 -170 0 0 {name=C13 model=cparasitic spiceprefix=X C=10f}
N -60 -380 960 -380 {}
C {lab_pin.sym} -60 -380 0 0 {name=l1 lab=vcc}
N -60 320 960 320 {}
C {lab_pin.sym} -60 320 0 0 {name=l2 lab=vss}
N 120 -380 120 -270 {}
N 280 -380 280 -350 {}
T {tail x R = 0.28 V, data level} -170 -245 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
N 120 -210 120 -30 {}
N 280 -290 280 -30 {}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=in_n}
T {1 mA, near peak fT} -80 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 110 2 0 {name=l7 lab=vss}
N 120 30 280 30 {}
N 200 30 200 80 {}
C {lab_pin.sym} 160 110 0 0 {name=l8 lab=qbias}
T {4 units, 2 mA} 260 150 0 0 0.2 0.2 {}
N 200 140 200 200 {}
N 200 260 200 320 {}
C {lab_wire.sym} 200 148 3 0 {name=w1 lab=t1}
T {unit resistor / 4} 20 210 0 0 0.2 0.2 {}
N 620 -380 620 -350 {}
N 780 -380 780 -270 {}
T {tail x R = 0.28 V, data level} 910 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 0 2 0 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vss}
N 620 -290 620 -30 {}
N 780 -210 780 -30 {}
C {lab_pin.sym} 620 -250 0 0 {name=l11 lab=out_n}
C {lab_pin.sym} 780 -150 2 0 {name=l12 lab=out_p}
T {1 mA, near peak fT} 860 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 110 2 0 {name=l13 lab=vss}
N 620 30 780 30 {}
N 700 30 700 80 {}
C {lab_pin.sym} 660 110 0 0 {name=l14 lab=qbias}
T {4 units, 2 mA} 760 150 0 0 0.2 0.2 {}
N 700 140 700 200 {}
N 700 260 700 320 {}
C {lab_wire.sym} 700 148 3 0 {name=w2 lab=t2}
T {unit resistor / 4} 600 300 0 0 0.2 0.2 {}
N 280 -60 540 -60 {}
N 540 -60 540 0 {}
N 540 0 580 0 {}
N 120 -100 860 -100 {}
N 860 -100 860 0 {}
N 860 0 820 0 {}
C {lab_wire.sym} 400 -60 0 0 {name=w3 lab=mid_p}
C {lab_wire.sym} 400 -100 0 0 {name=w4 lab=mid_n}
N 120 -200 200 -200 {}
C {lab_pin.sym} 200 -140 2 0 {name=l15 lab=vss}
N 440 -60 440 -30 {}
C {lab_pin.sym} 440 30 2 0 {name=l16 lab=vss}
T {wire} 470 40 0 0 0.2 0.2 {}
N 200 70 340 70 {}
C {lab_pin.sym} 340 130 2 0 {name=l17 lab=vss}
C {lab_wire.sym} 300 70 0 0 {name=w5 lab=tail1}
N 700 70 840 70 {}
C {lab_pin.sym} 840 130 2 0 {name=l18 lab=vss}
C {lab_wire.sym} 800 70 0 0 {name=w6 lab=tail2}
N 620 -200 700 -200 {}
C {lab_pin.sym} 700 -140 2 0 {name=l19 lab=vss}
N 780 -120 940 -120 {}
C {lab_pin.sym} 940 -60 2 0 {name=l20 lab=vss}
T {route to pd_core} 960 -30 0 0 0.2 0.2 {}
