v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
cml2cmos.sch : CML data level to 1.2 V CMOS
----------------------------------------------------------------} -200 -620 0 0 0.3 0.3 {}
C {iopin.sym} -160 -330 2 0 {name=p1 lab=in_p}
C {iopin.sym} 560 -330 2 0 {name=p2 lab=in_n}
C {iopin.sym} 2500 -270 0 0 {name=p3 lab=out}
C {iopin.sym} -160 -150 2 0 {name=p4 lab=qbias}
C {iopin.sym} -160 -420 2 0 {name=p5 lab=vcc}
C {iopin.sym} 1400 -420 2 0 {name=p6 lab=vdd}
C {iopin.sym} -160 60 2 0 {name=p7 lab=vss}
N -160 -420 1260 -420 {}
N 1400 -420 2320 -420 {}
N -160 60 2320 60 {}
C {sg13g2_pr/npn13G2.sym} 0 -330 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
N 20 -360 20 -420 {}
N -160 -330 -20 -330 {}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=vss}
N 20 -300 20 -240 {}
C {lab_wire.sym} 20 -270 3 0 {name=w1 lab=ep}
C {sg13g2_pr/npn13G2.sym} 0 -210 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -20 -210 0 0 {name=l2 lab=qbias}
C {lab_pin.sym} 20 -210 0 0 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=R1 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 20 -180 20 -150 {}
C {lab_wire.sym} 20 -165 3 0 {name=w2 lab=xp}
N 20 -90 20 60 {}
N 20 -270 520 -270 {}
C {sg13g2_pr/rppd.sym} 200 -220 0 0 {name=R3 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -270 200 -250 {}
N 200 -190 200 -150 {}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=R4 w=1e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -90 200 60 {}
C {sg13g2_pr/cap_cmim.sym} 380 -220 0 0 {name=C9 model=cap_cmim spiceprefix=X w=8e-6 l=8e-6 m=1}
N 380 -270 380 -250 {}
N 380 -190 380 -150 {}
N 200 -170 380 -170 {}
C {lab_pin.sym} 200 -170 2 0 {name=l4 lab=sp}
C {sg13g2_pr/cap_cpara.sym} 520 -220 0 0 {name=C1 model=cparasitic spiceprefix=X C=4f}
N 520 -270 520 -250 {}
N 520 -190 520 60 {}
C {sg13g2_pr/cap_cpara.sym} 380 -120 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
N 380 -90 380 60 {}
C {sg13g2_pr/npn13G2.sym} 720 -330 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
N 740 -360 740 -420 {}
N 560 -330 700 -330 {}
C {lab_pin.sym} 740 -330 0 0 {name=l5 lab=vss}
N 740 -300 740 -240 {}
C {lab_wire.sym} 740 -270 3 0 {name=w3 lab=en}
C {sg13g2_pr/npn13G2.sym} 720 -210 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -210 0 0 {name=l6 lab=qbias}
C {lab_pin.sym} 740 -210 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 740 -120 0 0 {name=R2 w=2e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 740 -180 740 -150 {}
C {lab_wire.sym} 740 -165 3 0 {name=w4 lab=xn}
N 740 -90 740 60 {}
N 740 -270 1240 -270 {}
C {sg13g2_pr/rppd.sym} 920 -220 0 0 {name=R5 w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 920 -270 920 -250 {}
N 920 -190 920 -150 {}
C {sg13g2_pr/rppd.sym} 920 -120 0 0 {name=R6 w=1e-6 l=12.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 920 -90 920 60 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -220 0 0 {name=C10 model=cap_cmim spiceprefix=X w=8e-6 l=8e-6 m=1}
N 1100 -270 1100 -250 {}
N 1100 -190 1100 -150 {}
N 920 -170 1100 -170 {}
C {lab_pin.sym} 920 -170 2 0 {name=l8 lab=sn}
C {sg13g2_pr/cap_cpara.sym} 1240 -220 0 0 {name=C2 model=cparasitic spiceprefix=X C=4f}
N 1240 -270 1240 -250 {}
N 1240 -190 1240 60 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -120 0 0 {name=C4 model=cparasitic spiceprefix=X C=3f}
N 1100 -90 1100 60 {}
N -160 -150 -60 -150 {}
N -60 -150 -60 -210 {}
N -60 -210 -20 -210 {}
T {follower, one VBE down} 40 -350 0 0 0.2 0.2 {}
T {unit sink, 0.5 mA} 40 -230 0 0 0.2 0.2 {}
T {500 ohm
degeneration} 40 -130 0 0 0.2 0.2 {}
T {divider puts the
gates near 0.8 V} 230 -60 0 0 0.2 0.2 {}
T {speed-up across R3, 8 um square
so the pair switches fully
at 3.2 GHz in slow CMOS} 400 -310 0 0 0.2 0.2 {}
T {wire
estimate} 540 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 -330 0 0 {name=R7 w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1440 -360 1440 -420 {}
N 1440 -300 1440 -240 {}
C {lab_wire.sym} 1440 -270 3 0 {name=w5 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -210 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
N 1440 -260 1390 -260 {}
N 1390 -260 1390 -210 {}
N 1390 -210 1400 -210 {}
N 1440 -180 1440 60 {}
C {lab_pin.sym} 1440 -210 0 0 {name=l9 lab=vss}
N 1390 -210 1390 -120 {}
N 1390 -120 1710 -120 {}
T {reference
about 0.1 mA} 1460 -480 0 0 0.2 0.2 {}
T {tail, five times
the reference} 1880 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -330 0 1 {name=M3 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -330 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
N 1640 -360 1640 -420 {}
N 1860 -360 1860 -420 {}
N 1640 -330 1610 -330 {}
N 1610 -330 1610 -380 {}
N 1610 -380 1640 -380 {}
N 1860 -330 1890 -330 {}
N 1890 -330 1890 -380 {}
N 1890 -380 1860 -380 {}
N 1680 -330 1820 -330 {}
N 1750 -330 1750 -270 {}
N 1750 -270 1640 -270 {}
C {lab_wire.sym} 1695 -270 0 0 {name=w6 lab=x}
N 1640 -300 1640 -240 {}
N 1860 -300 1860 -240 {}
C {lab_wire.sym} 1860 -270 3 0 {name=w7 lab=y}
T {mirror load,
single-ended out} 1900 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -210 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -210 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u ng=2 m=1}
C {lab_pin.sym} 1600 -210 0 0 {name=l10 lab=sp}
C {lab_pin.sym} 1900 -210 2 0 {name=l11 lab=sn}
C {lab_pin.sym} 1640 -210 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1860 -210 2 0 {name=l13 lab=vss}
N 1640 -180 1640 -150 {}
N 1860 -180 1860 -150 {}
N 1640 -150 1860 -150 {}
C {lab_wire.sym} 1750 -150 0 0 {name=w8 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 -120 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=5}
N 1750 -90 1750 60 {}
C {lab_pin.sym} 1750 -120 0 0 {name=l14 lab=vss}
T {input pair} 1910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1710 -230 0 0 {name=C5 model=cparasitic spiceprefix=X C=2f}
N 1710 -270 1710 -260 {}
C {lab_pin.sym} 1710 -200 0 0 {name=l15 lab=vss}
N 1860 -270 2040 -270 {}
C {sg13g2_pr/cap_cpara.sym} 1970 -230 0 0 {name=C6 model=cparasitic spiceprefix=X C=2f}
N 1970 -270 1970 -260 {}
C {lab_pin.sym} 1970 -200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -330 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -210 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=1.5u l=0.13u ng=1 m=1}
N 2100 -360 2100 -420 {}
N 2100 -330 2130 -330 {}
N 2130 -330 2130 -380 {}
N 2130 -380 2100 -380 {}
N 2100 -300 2100 -240 {}
C {lab_wire.sym} 2100 -270 3 0 {name=w9 lab=z}
N 2100 -180 2100 60 {}
C {lab_pin.sym} 2100 -210 0 0 {name=l17 lab=vss}
N 2040 -330 2060 -330 {}
N 2040 -210 2060 -210 {}
N 2040 -330 2040 -210 {}
T {squaring inverter, nMOS 1.5 um
centres the clock duty near 50 %} 2020 -150 0 0 0.2 0.2 {}
N 2100 -270 2260 -270 {}
C {sg13g2_pr/cap_cpara.sym} 2190 -230 0 0 {name=C7 model=cparasitic spiceprefix=X C=2f}
N 2190 -270 2190 -260 {}
C {lab_pin.sym} 2190 -200 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -330 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -210 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
N 2320 -360 2320 -420 {}
N 2320 -330 2350 -330 {}
N 2350 -330 2350 -380 {}
N 2350 -380 2320 -380 {}
N 2320 -300 2320 -240 {}
N 2320 -180 2320 60 {}
C {lab_pin.sym} 2320 -210 0 0 {name=l19 lab=vss}
N 2260 -330 2280 -330 {}
N 2260 -210 2280 -210 {}
N 2260 -330 2260 -210 {}
N 2320 -270 2500 -270 {}
C {sg13g2_pr/cap_cpara.sym} 2420 -230 0 0 {name=C8 model=cparasitic spiceprefix=X C=3f}
N 2420 -270 2420 -260 {}
C {lab_pin.sym} 2420 -200 0 0 {name=l20 lab=vss}
T {output driver} 2360 -330 0 0 0.2 0.2 {}
T {wire estimates on x, y, z and out} 2160 -110 0 0 0.2 0.2 {}
