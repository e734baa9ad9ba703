v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* lim_buf.sch : two-stage CML limiter to the data level
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -440 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -420 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=qbias}
C {iopin.sym} -400 -380 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1 mA, near peak fT} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=mid_p}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {1 mA, near peak fT} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 model=rppd spiceprefix=X w=2e-6 l=0.89e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 520 30 0 0 {name=l10 lab=mid_n}
T {tail x R = 0.3 V, data level} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 model=rppd spiceprefix=X w=2e-6 l=0.89e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 780 30 0 0 {name=l12 lab=mid_p}
T {tail x R = 0.3 V, data level} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l13 lab=tail1}
C {lab_pin.sym} 1020 0 0 0 {name=l14 lab=qbias}
C {lab_pin.sym} 1060 30 0 0 {name=l15 lab=t1}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=vss}
T {4 units, 2 mA} 1080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R3 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
T {unit resistor / 4} 1340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1560 -30 0 0 {name=l19 lab=tail1}
C {lab_pin.sym} 1560 30 0 0 {name=l20 lab=vss}
T {wire} 1600 40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=mid_p}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=tail2}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {1 mA, near peak fT} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 260 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 170 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 240 200 0 0 {name=l26 lab=mid_n}
C {lab_pin.sym} 280 230 0 0 {name=l27 lab=tail2}
C {lab_pin.sym} 280 200 0 0 {name=l28 lab=vss}
T {1 mA, near peak fT} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R5 model=rppd spiceprefix=X w=2e-6 l=0.89e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=vcc}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=out_n}
T {tail x R = 0.3 V, data level} 560 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R6 model=rppd spiceprefix=X w=2e-6 l=0.89e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 780 170 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 780 230 0 0 {name=l32 lab=out_p}
T {tail x R = 0.3 V, data level} 820 240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1060 170 0 0 {name=l33 lab=tail2}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=qbias}
C {lab_pin.sym} 1060 230 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 1060 200 0 0 {name=l36 lab=vss}
T {4 units, 2 mA} 1080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R7 model=rppd spiceprefix=X w=8e-6 l=3.58e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=t2}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=vss}
T {unit resistor / 4} 1340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1560 200 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 1560 170 0 0 {name=l39 lab=tail2}
C {lab_pin.sym} 1560 230 0 0 {name=l40 lab=vss}
T {wire} 1600 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C10 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=mid_p}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=vss}
T {wire} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=C11 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 260 370 0 0 {name=l43 lab=mid_n}
C {lab_pin.sym} 260 430 0 0 {name=l44 lab=vss}
T {wire} 300 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=C12 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 520 430 0 0 {name=l46 lab=vss}
T {route to pd_core} 560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=C13 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 780 370 0 0 {name=l47 lab=out_n}
C {lab_pin.sym} 780 430 0 0 {name=l48 lab=vss}
T {route to pd_core} 820 440 0 0 0.15 0.15 {}
