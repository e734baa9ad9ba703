v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* cml_shift.sch : follower pair down one VBE to the lower level
* ------------------------------------------------------------------------} -420 -660 0 0 0.3 0.3 {}
C {ipin.sym} -420 -540 0 0 {name=p1 lab=in_p}
C {ipin.sym} -420 -510 0 0 {name=p2 lab=in_n}
C {opin.sym} -420 -480 0 0 {name=p3 lab=out_p}
C {opin.sym} -420 -450 0 0 {name=p4 lab=out_n}
C {ipin.sym} -420 -420 0 0 {name=p5 lab=qbias}
C {iopin.sym} -420 -390 0 0 {name=p6 lab=vcc}
C {iopin.sym} -420 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -150 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 -150 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 120 120 0 1 {name=R1 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 380 120 0 0 {name=R2 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -20 -40 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
C {sg13g2_pr/cap_cpara.sym} 520 -40 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
N -60 -260 600 -260 {}
C {lab_pin.sym} -60 -260 0 0 {name=l1 lab=vcc}
N -60 220 600 220 {}
C {lab_pin.sym} -60 220 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 120 -150 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 380 -150 0 0 {name=l4 lab=vss}
N 120 -260 120 -180 {}
N 380 -260 380 -180 {}
C {lab_pin.sym} 80 -150 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 420 -150 2 0 {name=l6 lab=in_n}
T {follower at 1 mA} 160 -115 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 2 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
N 120 -120 120 -30 {}
N 380 -120 380 -30 {}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=qbias}
C {lab_pin.sym} 420 0 2 0 {name=l10 lab=qbias}
C {lab_pin.sym} 120 -75 0 0 {name=l11 lab=out_p}
C {lab_pin.sym} 380 -75 2 0 {name=l12 lab=out_n}
T {two units of sink, 1 mA} 160 35 0 0 0.2 0.2 {}
N 120 30 120 90 {}
N 380 30 380 90 {}
N 120 150 120 220 {}
N 380 150 380 220 {}
C {lab_wire.sym} 120 38 3 0 {name=w1 lab=sink_p}
C {lab_wire.sym} 380 38 3 0 {name=w2 lab=sink_n}
T {250 ohm, unit over two} 160 140 0 0 0.2 0.2 {}
N 120 -90 -20 -90 {}
N -20 -90 -20 -70 {}
C {lab_pin.sym} -20 -10 0 0 {name=l13 lab=vss}
N 380 -90 520 -90 {}
N 520 -90 520 -70 {}
C {lab_pin.sym} 520 -10 2 0 {name=l14 lab=vss}
T {output wiring to clock pairs} 540 10 0 0 0.2 0.2 {}
