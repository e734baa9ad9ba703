v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* cml_shift.sch : follower pair down one VBE to the lower level
* ------------------------------------------------------------------------} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -260 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=qbias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower at 1 mA} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=qbias}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=sink_p}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {two units of sink, 1 mA} 430 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=qbias}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=sink_n}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=sink_p}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
T {250 ohm, unit over two} 830 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l19 lab=sink_n}
C {lab_pin.sym} 1000 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 1200 -30 0 0 {name=l21 lab=out_p}
C {lab_pin.sym} 1200 30 0 0 {name=l22 lab=vss}
T {output wiring to clock pairs} 1230 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 0 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
C {lab_pin.sym} 1400 -30 0 0 {name=l23 lab=out_n}
C {lab_pin.sym} 1400 30 0 0 {name=l24 lab=vss}
