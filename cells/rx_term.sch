v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* rx_term.sch : 2 x 50 ohm rppd termination to vtt
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=in_p}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=in_n}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 model=rppd spiceprefix=X w=8e-6 l=1.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vtt}
T {50 ohm termination} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 model=rppd spiceprefix=X w=8e-6 l=1.28e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 260 30 0 0 {name=l4 lab=vtt}
T {50 ohm termination} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R3 model=rppd spiceprefix=X w=2e-6 l=5.18e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vtt}
T {divider top, 0.35 V} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 model=rppd spiceprefix=X w=1e-6 l=16.46e-6 b=0 m=1 body=vss}
C {lab_pin.sym} 780 -30 0 0 {name=l7 lab=vtt}
C {lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
T {divider bottom, 0.5 mA total} 820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=vtt}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=vss}
T {vtt bypass, 2.4 pF} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C2 model=cap_cmim spiceprefix=X w=20e-6 l=20e-6 m=1}
C {lab_pin.sym} 260 170 0 0 {name=l11 lab=vcc}
C {lab_pin.sym} 260 230 0 0 {name=l12 lab=vtt}
T {ties vtt to vcc at high frequency} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=C3 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=vtt}
C {lab_pin.sym} 520 230 0 0 {name=l14 lab=vss}
T {wire} 560 240 0 0 0.15 0.15 {}
