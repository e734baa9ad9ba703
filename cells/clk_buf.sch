v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* clk_buf.sch : VCO clock buffer and fan-out
* ------------------------------------------------------------------------} -480 -840 0 0 0.3 0.3 {}
C {ipin.sym} -480 -720 0 0 {name=p1 lab=in_p}
C {ipin.sym} -480 -690 0 0 {name=p2 lab=in_n}
C {opin.sym} -480 -660 0 0 {name=p3 lab=ck_p}
C {opin.sym} -480 -630 0 0 {name=p4 lab=ck_n}
C {opin.sym} -480 -600 0 0 {name=p5 lab=ckd_p}
C {opin.sym} -480 -570 0 0 {name=p6 lab=ckd_n}
C {ipin.sym} -480 -540 0 0 {name=p7 lab=qbias}
C {iopin.sym} -480 -510 0 0 {name=p8 lab=vcc}
C {iopin.sym} -480 -480 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 180 110 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 200 230 0 1 {name=R3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -330 0 0 {name=R1 w=4e-6 l=1.935e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -330 0 1 {name=R2 w=4e-6 l=1.935e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 500 -150 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -150 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 520 220 0 0 {name=RS1 w=6e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 720 190 0 0 {name=RS2 w=6e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 900 -150 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 1100 -150 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 920 160 0 0 {name=RS3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1120 130 0 0 {name=RS4 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 360 -130 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
C {sg13g2_pr/cap_cpara.sym} 20 -150 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
C {sg13g2_pr/cap_cpara.sym} 340 90 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
C {sg13g2_pr/cap_cpara.sym} 600 -60 0 0 {name=C4 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 800 -60 0 0 {name=C5 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1000 -60 0 0 {name=C6 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 1200 -60 0 0 {name=C7 model=cparasitic spiceprefix=X C=5f}
N -60 -400 340 -400 {}
C {lab_pin.sym} -60 -400 0 0 {name=l1 lab=vcc}
N -60 300 1300 300 {}
C {lab_pin.sym} -60 300 0 0 {name=l2 lab=vss}
N 120 -400 120 -360 {}
N 280 -400 280 -360 {}
T {143 ohm, 0.28 V} -160 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
N 120 -300 120 -30 {}
N 280 -300 280 -30 {}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=in_n}
T {input pair, two emitters for the 2 mA tail} -200 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 110 2 0 {name=l7 lab=vss}
N 120 30 280 30 {}
N 200 30 200 80 {}
C {lab_pin.sym} 160 110 0 0 {name=l8 lab=qbias}
T {four qbias units, 2 mA} 230 150 0 0 0.2 0.2 {}
N 200 140 200 200 {}
N 200 260 200 300 {}
C {lab_wire.sym} 200 148 3 0 {name=w1 lab=sink}
T {125 ohm} 40 205 0 0 0.2 0.2 {}
N 280 -230 880 -230 {}
N 120 -260 1080 -260 {}
C {lab_wire.sym} 400 -230 0 0 {name=w2 lab=mid_p}
C {lab_wire.sym} 400 -260 0 0 {name=w3 lab=mid_n}
C {lab_pin.sym} 520 -150 2 0 {name=l9 lab=vss}
N 520 -180 520 -200 {}
C {lab_pin.sym} 520 -200 2 0 {name=l10 lab=vcc}
N 480 -150 480 -230 {}
C {lab_pin.sym} 520 0 2 0 {name=l11 lab=vss}
N 520 -120 520 -30 {}
C {lab_pin.sym} 480 0 0 0 {name=l12 lab=qbias}
C {lab_pin.sym} 520 -50 2 0 {name=l13 lab=ck_p}
N 520 30 520 190 {}
N 520 250 520 300 {}
C {lab_wire.sym} 520 38 3 0 {name=w4 lab=sink_p}
N 520 -90 600 -90 {}
C {lab_pin.sym} 600 -30 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 720 -150 2 0 {name=l15 lab=vss}
N 720 -180 720 -200 {}
C {lab_pin.sym} 720 -200 2 0 {name=l16 lab=vcc}
N 680 -150 680 -260 {}
C {lab_pin.sym} 720 0 2 0 {name=l17 lab=vss}
N 720 -120 720 -30 {}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=qbias}
C {lab_pin.sym} 720 -50 2 0 {name=l19 lab=ck_n}
N 720 30 720 160 {}
N 720 220 720 300 {}
C {lab_wire.sym} 720 38 3 0 {name=w5 lab=sink_n}
N 720 -90 800 -90 {}
C {lab_pin.sym} 800 -30 2 0 {name=l20 lab=vss}
C {lab_pin.sym} 920 -150 2 0 {name=l21 lab=vss}
N 920 -180 920 -200 {}
C {lab_pin.sym} 920 -200 2 0 {name=l22 lab=vcc}
N 880 -150 880 -230 {}
C {lab_pin.sym} 920 0 2 0 {name=l23 lab=vss}
N 920 -120 920 -30 {}
C {lab_pin.sym} 880 0 0 0 {name=l24 lab=qbias}
C {lab_pin.sym} 920 -50 2 0 {name=l25 lab=ckd_p}
N 920 30 920 130 {}
N 920 190 920 300 {}
C {lab_wire.sym} 920 38 3 0 {name=w6 lab=sinkd_p}
N 920 -90 1000 -90 {}
C {lab_pin.sym} 1000 -30 2 0 {name=l26 lab=vss}
C {lab_pin.sym} 1120 -150 2 0 {name=l27 lab=vss}
N 1120 -180 1120 -200 {}
C {lab_pin.sym} 1120 -200 2 0 {name=l28 lab=vcc}
N 1080 -150 1080 -260 {}
C {lab_pin.sym} 1120 0 2 0 {name=l29 lab=vss}
N 1120 -120 1120 -30 {}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=qbias}
C {lab_pin.sym} 1120 -50 2 0 {name=l31 lab=ckd_n}
N 1120 30 1120 100 {}
N 1120 160 1120 300 {}
C {lab_wire.sym} 1120 38 3 0 {name=w7 lab=sinkd_n}
N 1120 -90 1200 -90 {}
C {lab_pin.sym} 1200 -30 2 0 {name=l32 lab=vss}
T {ck follower, 1.5 mA} 530 -118 0 0 0.2 0.2 {}
T {three qbias units} 530 35 0 0 0.2 0.2 {}
T {167 ohm} 455 210 0 0 0.2 0.2 {}
T {ckd follower, 2 mA for the demux} 930 -118 0 0 0.2 0.2 {}
T {four qbias units} 930 35 0 0 0.2 0.2 {}
T {125 ohm} 855 150 0 0 0.2 0.2 {}
N 120 -180 20 -180 {}
C {lab_pin.sym} 20 -120 0 0 {name=l33 lab=vss}
N 280 -160 360 -160 {}
C {lab_pin.sym} 360 -100 2 0 {name=l34 lab=vss}
N 200 60 340 60 {}
C {lab_pin.sym} 340 120 2 0 {name=l35 lab=vss}
C {lab_wire.sym} 300 60 0 0 {name=w8 lab=emit}
T {wire estimates} 1230 -5 0 0 0.2 0.2 {}
