v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
tspc_dff.sch : TSPC D flip-flop, rising edge
----------------------------------------------------------------} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -610 0 0 {name=p2 lab=ck}
C {iopin.sym} -400 -580 0 0 {name=p3 lab=q}
C {iopin.sym} -400 -550 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -160 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=M9 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=M10 model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=0.75u l=0.13u ng=1 m=1}
N -280 -300 1900 -300 {}
C {lab_pin.sym} -280 -300 0 0 {name=l1 lab=vdd}
N -280 300 1900 300 {}
C {lab_pin.sym} -280 300 0 0 {name=l2 lab=vss}
N 20 -300 20 -230 {}
N 20 -170 20 -130 {}
C {lab_wire.sym} 20 -150 3 0 {name=w1 lab=a1}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 130 20 300 {}
N 20 -200 60 -200 {}
N 60 -260 60 -200 {}
N 20 -260 60 -260 {}
N 20 -100 80 -100 {}
N 80 -300 80 -100 {}
N 20 100 60 100 {}
N 60 100 60 160 {}
N 20 160 60 160 {}
N -100 -200 -20 -200 {}
N -100 100 -20 100 {}
N -100 -200 -100 100 {}
N -200 -50 -100 -50 {}
C {lab_pin.sym} -200 -50 0 0 {name=l3 lab=d}
C {lab_pin.sym} -20 -100 0 0 {name=l4 lab=ck}
T {1 um, series pull-up
of n1 with M2} 130 -240 0 0 0.2 0.2 {}
T {1 um, off while ck
is high, so n1 can
only fall} 130 -120 0 0 0.2 0.2 {}
T {0.5 um pull-down,
light load on d} 130 80 0 0 0.2 0.2 {}
N 20 0 400 0 {}
C {lab_wire.sym} 120 0 0 0 {name=w2 lab=n1}
N 400 0 400 60 {}
N 400 60 480 60 {}
C {sg13g2_pr/cap_cpara.sym} 300 130 0 0 {name=C1 model=cparasitic spiceprefix=X C=1f}
N 300 0 300 100 {}
N 300 160 300 300 {}
N 520 -300 520 -190 {}
N 520 -130 520 -50 {}
N 520 -50 520 30 {}
N 520 90 520 130 {}
C {lab_wire.sym} 520 110 3 0 {name=w3 lab=a2}
N 520 190 520 300 {}
N 520 -160 560 -160 {}
N 560 -220 560 -160 {}
N 520 -220 560 -220 {}
N 520 60 580 60 {}
N 580 60 580 300 {}
N 520 160 560 160 {}
N 560 160 560 220 {}
N 520 220 560 220 {}
C {lab_pin.sym} 480 -160 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 480 160 0 0 {name=l6 lab=ck}
T {1 um precharge of
n2 while ck is low} 630 -200 0 0 0.2 0.2 {}
T {1 um, discharges n2
when ck rises with
n1 high} 630 20 0 0 0.2 0.2 {}
T {1 um foot, as M5} 630 180 0 0 0.2 0.2 {}
N 520 -50 900 -50 {}
C {lab_wire.sym} 620 -50 0 0 {name=w4 lab=n2}
N 900 -160 900 160 {}
N 900 -160 980 -160 {}
N 900 160 980 160 {}
C {sg13g2_pr/cap_cpara.sym} 800 130 0 0 {name=C2 model=cparasitic spiceprefix=X C=1f}
N 800 -50 800 100 {}
N 800 160 800 300 {}
N 1020 -300 1020 -190 {}
N 1020 -130 1020 -50 {}
N 1020 -50 1020 30 {}
N 1020 90 1020 130 {}
C {lab_wire.sym} 1020 110 3 0 {name=w5 lab=a3}
N 1020 190 1020 300 {}
N 1020 -160 1060 -160 {}
N 1060 -220 1060 -160 {}
N 1020 -220 1060 -220 {}
N 1020 60 1080 60 {}
N 1080 60 1080 300 {}
N 1020 160 1060 160 {}
N 1060 160 1060 220 {}
N 1020 220 1060 220 {}
C {lab_pin.sym} 980 60 0 0 {name=l7 lab=ck}
T {1 um, pulls n3 up
when n2 falls} 1130 -200 0 0 0.2 0.2 {}
T {1 um, off while ck
is low, so n3 holds} 1130 20 0 0 0.2 0.2 {}
T {1 um, as M8} 1130 180 0 0 0.2 0.2 {}
N 1020 -50 1400 -50 {}
C {lab_wire.sym} 1120 -50 0 0 {name=w6 lab=n3}
N 1400 -160 1400 100 {}
N 1400 -160 1480 -160 {}
N 1400 100 1480 100 {}
C {sg13g2_pr/cap_cpara.sym} 1300 130 0 0 {name=C3 model=cparasitic spiceprefix=X C=1f}
N 1300 -50 1300 100 {}
N 1300 160 1300 300 {}
N 1520 -300 1520 -190 {}
N 1520 -130 1520 -50 {}
N 1520 -50 1520 70 {}
N 1520 130 1520 300 {}
N 1520 -160 1560 -160 {}
N 1560 -220 1560 -160 {}
N 1520 -220 1560 -220 {}
N 1520 100 1560 100 {}
N 1560 100 1560 160 {}
N 1520 160 1560 160 {}
N 1520 -50 1880 -50 {}
C {lab_pin.sym} 1880 -50 2 0 {name=l8 lab=q}
T {1.5 um, twice M11,
restores the polarity
of d at q} 1630 -200 0 0 0.2 0.2 {}
T {0.75 um, half M10} 1630 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 130 0 0 {name=C4 model=cparasitic spiceprefix=X C=2f}
N 1820 -50 1820 100 {}
N 1820 160 1820 300 {}
T {wire estimates,
1 fF inside} 340 200 0 0 0.2 0.2 {}
T {2 fF on q} 1860 200 0 0 0.2 0.2 {}
