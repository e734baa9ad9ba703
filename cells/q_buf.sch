v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* q_buf.sch : buffer from the retimed data to the demultiplexer
* ------------------------------------------------------------------------} -480 -700 0 0 0.3 0.3 {}
C {ipin.sym} -480 -580 0 0 {name=p1 lab=in_p}
C {ipin.sym} -480 -550 0 0 {name=p2 lab=in_n}
C {opin.sym} -480 -520 0 0 {name=p3 lab=out_p}
C {opin.sym} -480 -490 0 0 {name=p4 lab=out_n}
C {ipin.sym} -480 -460 0 0 {name=p5 lab=qbias}
C {iopin.sym} -480 -430 0 0 {name=p6 lab=vcc}
C {iopin.sym} -480 -400 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 0 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 180 110 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 200 230 0 1 {name=R3 w=8e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -240 0 0 {name=R1 w=4e-6 l=1.935e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -240 0 1 {name=R2 w=4e-6 l=1.935e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 380 -90 0 0 {name=C1 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 20 -90 0 0 {name=C2 model=cparasitic spiceprefix=X C=5f}
C {sg13g2_pr/cap_cpara.sym} 380 100 0 0 {name=C3 model=cparasitic spiceprefix=X C=2f}
N -60 -300 440 -300 {}
C {lab_pin.sym} -60 -300 0 0 {name=l1 lab=vcc}
N -60 320 440 320 {}
C {lab_pin.sym} -60 320 0 0 {name=l2 lab=vss}
N 120 -300 120 -270 {}
N 280 -300 280 -270 {}
T {143 ohm, 0.28 V} 400 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vss}
N 120 -210 120 -30 {}
N 280 -210 280 -30 {}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=in_p}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=in_n}
C {lab_pin.sym} 120 -150 0 0 {name=l7 lab=out_n}
C {lab_pin.sym} 280 -150 2 0 {name=l8 lab=out_p}
T {small pair keeps the load on Q low} -160 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 110 2 0 {name=l9 lab=vss}
N 120 30 280 30 {}
N 200 30 200 80 {}
C {lab_pin.sym} 160 110 0 0 {name=l10 lab=qbias}
T {four qbias units, 2 mA} 260 150 0 0 0.2 0.2 {}
N 200 140 200 200 {}
N 200 260 200 320 {}
C {lab_wire.sym} 200 148 3 0 {name=w1 lab=sink}
T {125 ohm} 40 210 0 0 0.2 0.2 {}
N 120 -120 20 -120 {}
C {lab_pin.sym} 20 -60 0 0 {name=l11 lab=vss}
N 280 -120 380 -120 {}
C {lab_pin.sym} 380 -60 2 0 {name=l12 lab=vss}
N 200 70 380 70 {}
C {lab_pin.sym} 380 130 2 0 {name=l13 lab=vss}
C {lab_wire.sym} 320 70 0 0 {name=w2 lab=emit}
