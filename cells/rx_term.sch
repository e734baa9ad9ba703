v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* rx_term.sch : 2 x 50 ohm rppd termination to vtt
* ------------------------------------------------------------------------} -600 -640 0 0 0.3 0.3 {}
C {iopin.sym} -600 -520 0 0 {name=p1 lab=in_p}
C {iopin.sym} -600 -490 0 0 {name=p2 lab=in_n}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=vcc}
C {iopin.sym} -600 -430 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -120 0 1 {name=R1 model=rppd spiceprefix=X b=0 m=1 body=vss w=8e-6 l=1.28e-6}
C {sg13g2_pr/rppd.sym} 300 -120 0 0 {name=R2 model=rppd spiceprefix=X b=0 m=1 body=vss w=8e-6 l=1.28e-6}
C {sg13g2_pr/rppd.sym} 1000 -130 0 0 {name=R3 model=rppd spiceprefix=X b=0 m=1 body=vss w=2e-6 l=5.18e-6}
C {sg13g2_pr/rppd.sym} 1000 130 0 0 {name=R4 model=rppd spiceprefix=X b=0 m=1 body=vss w=1e-6 l=16.46e-6}
C {sg13g2_pr/cap_cmim.sym} 1600 130 0 0 {name=C1 model=cap_cmim spiceprefix=X w=40e-6 l=40e-6 m=1}
C {sg13g2_pr/cap_cmim.sym} 1600 -130 0 0 {name=C2 model=cap_cmim spiceprefix=X w=20e-6 l=20e-6 m=1}
C {sg13g2_pr/cap_cpara.sym} 1900 130 0 0 {name=C3 model=cparasitic spiceprefix=X C=10f}
N 800 -300 1700 -300 {}
C {lab_pin.sym} 800 -300 0 0 {name=l1 lab=vcc}
N 800 300 2000 300 {}
C {lab_pin.sym} 800 300 0 0 {name=l2 lab=vss}
N 0 -240 0 -150 {}
N -80 -240 0 -240 {}
C {lab_pin.sym} -80 -240 0 0 {name=l3 lab=in_p}
N 300 -240 300 -150 {}
N 300 -240 380 -240 {}
C {lab_pin.sym} 380 -240 2 0 {name=l4 lab=in_n}
N 0 -90 0 0 {}
N 300 -90 300 0 {}
N 0 0 1900 0 {}
C {lab_wire.sym} 780 0 0 0 {name=w1 lab=vtt}
N 1000 -300 1000 -160 {}
N 1000 -100 1000 0 {}
N 1000 0 1000 100 {}
N 1000 160 1000 300 {}
N 1600 -300 1600 -160 {}
N 1600 -100 1600 0 {}
N 1600 0 1600 100 {}
N 1600 160 1600 300 {}
N 1900 0 1900 100 {}
N 1900 160 1900 300 {}
T {50 ohm, 46 to 54 ohm
over the sheet corners} -260 -170 0 0 0.2 0.2 {}
T {same as R1} 340 -160 0 0 0.2 0.2 {}
T {704 ohm, vtt at
vcc - 0.35 V} 1040 -180 0 0 0.2 0.2 {}
T {4.30 kohm, 0.5 mA
in the divider} 1040 80 0 0 0.2 0.2 {}
T {2.4 pF vtt bypass} 1640 90 0 0 0.2 0.2 {}
T {0.6 pF ties vtt to
vcc at high frequency} 1640 -180 0 0 0.2 0.2 {}
T {vtt wire} 1930 175 0 0 0.2 0.2 {}
