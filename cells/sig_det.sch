v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
sig_det.sch : CTLE output amplitude detector with hysteresis
----------------------------------------------------------------} -420 -760 0 0 0.3 0.3 {}
C {ipin.sym} -380 -440 0 0 {name=p1 lab=in_p}
C {ipin.sym} -380 -400 0 0 {name=p2 lab=in_n}
C {opin.sym} -380 -360 0 0 {name=p3 lab=sd}
C {ipin.sym} -380 -320 0 0 {name=p4 lab=qbias}
C {iopin.sym} -380 -280 0 0 {name=p5 lab=vcc}
C {iopin.sym} -380 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -380 -200 0 0 {name=p7 lab=vss}
N 60 -520 2760 -520 {}
C {lab_pin.sym} 60 -520 0 0 {name=l1 lab=vcc}
N 2820 -520 3560 -520 {}
C {lab_pin.sym} 2820 -520 0 0 {name=l2 lab=vdd}
N 60 420 3560 420 {}
C {lab_pin.sym} 60 420 0 0 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=RL1 model=rppd spiceprefix=X w=1e-6 l=1.8e-6 b=0 m=1 body=vss}
N 120 -520 120 -430 {}
C {sg13g2_pr/rppd.sym} 280 -400 0 0 {name=RL2 model=rppd spiceprefix=X w=1e-6 l=1.8e-6 b=0 m=1 body=vss}
N 280 -520 280 -430 {}
C {sg13g2_pr/npn13G2.sym} 100 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -200 2 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 1 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -200 0 0 {name=l5 lab=vss}
N 120 -370 120 -230 {}
N 280 -370 280 -230 {}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 320 -200 2 0 {name=l7 lab=in_n}
N 120 -170 120 -140 {}
N 120 -140 280 -140 {}
N 280 -140 280 -170 {}
C {sg13g2_pr/npn13G2.sym} 180 -60 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -60 2 0 {name=l8 lab=vss}
N 200 -140 200 -90 {}
C {lab_pin.sym} 160 -60 0 0 {name=l9 lab=qbias}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RA model=rppd spiceprefix=X w=2e-6 l=3.6e-6 b=0 m=1 body=vss}
N 200 -30 200 30 {}
N 200 90 200 420 {}
C {lab_wire.sym} 200 -115 3 0 {name=w1 lab=ta}
T {RL1, RL2: 520 ohm, I x R = 0.26 V,
gain 5, VBC below 0.3 V at full input} -20 -480 0 0 0.15 0.15 {}
T {Nx=1 at 0.25 mA, 12.5 fF a side
at 8 GHz, the least load on the CTLE} -110 -130 0 0 0.15 0.15 {}
T {unit qbias sink, 0.5 mA} 220 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 480 -260 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 500 -260 2 0 {name=l10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 640 -260 0 1 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -260 0 0 {name=l11 lab=vss}
N 500 -290 500 -520 {}
N 620 -290 620 -520 {}
N 280 -300 420 -300 {}
N 420 -300 420 -260 {}
N 420 -260 460 -260 {}
N 120 -330 700 -330 {}
N 700 -330 700 -260 {}
N 700 -260 660 -260 {}
C {lab_wire.sym} 330 -300 0 0 {name=w2 lab=pa_p}
C {lab_wire.sym} 160 -330 0 0 {name=w3 lab=pa_n}
N 500 -230 500 -200 {}
N 500 -200 620 -200 {}
N 620 -200 620 -230 {}
C {sg13g2_pr/npn13G2.sym} 540 -60 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -60 2 0 {name=l12 lab=vss}
N 560 -200 560 -90 {}
C {lab_pin.sym} 520 -60 0 0 {name=l13 lab=qbias}
C {sg13g2_pr/rppd.sym} 560 60 0 0 {name=RS1 model=rppd spiceprefix=X w=0.5e-6 l=25e-6 b=0 m=1 body=vss}
N 560 -30 560 30 {}
N 560 90 560 420 {}
C {sg13g2_pr/cap_cmim.sym} 680 -110 0 0 {name=CP model=cap_cmim spiceprefix=X w=18e-6 l=18e-6 m=1}
N 560 -160 680 -160 {}
N 680 -160 680 -140 {}
N 680 -80 680 420 {}
C {lab_wire.sym} 600 -160 0 0 {name=w4 lab=pk}
T {full-wave peak rectifier} 500 -470 0 0 0.15 0.15 {}
T {25 uA sink, droop
about 1 mV an edge} 580 -40 0 0 0.15 0.15 {}
T {CP 0.5 pF hold} 700 -30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 380 -220 0 0 {name=C1 model=cparasitic spiceprefix=X C=3f}
N 380 -300 380 -250 {}
N 380 -190 380 -160 {}
C {lab_pin.sym} 380 -160 2 0 {name=l14 lab=vss}
T {wire
estimates} 395 -150 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cpara.sym} 760 -290 0 0 {name=C4 model=cparasitic spiceprefix=X C=3f}
N 700 -330 760 -330 {}
N 760 -330 760 -320 {}
N 760 -260 760 -230 {}
C {lab_pin.sym} 760 -230 2 0 {name=l15 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -460 0 0 {name=RCM model=rppd spiceprefix=X w=1e-6 l=5.2e-6 b=0 m=1 body=vss}
N 980 -520 980 -490 {}
C {sg13g2_pr/rppd.sym} 900 -380 0 0 {name=RC1 model=rppd spiceprefix=X w=1e-6 l=11e-6 b=0 m=1 body=vss}
N 900 -410 900 -430 {}
N 900 -430 980 -430 {}
C {sg13g2_pr/rppd.sym} 1060 -380 0 0 {name=RC2 model=rppd spiceprefix=X w=1e-6 l=11e-6 b=0 m=1 body=vss}
N 980 -430 1060 -430 {}
N 1060 -430 1060 -410 {}
C {sg13g2_pr/npn13G2.sym} 880 -160 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 -160 2 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 -160 0 1 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 -160 0 0 {name=l17 lab=vss}
N 900 -350 900 -190 {}
N 1060 -350 1060 -190 {}
N 680 -160 860 -160 {}
N 900 -130 900 -100 {}
N 900 -100 1060 -100 {}
N 1060 -100 1060 -130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -20 0 0 {name=M5 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {lab_pin.sym} 980 -20 2 0 {name=l18 lab=vss}
N 980 -100 980 -50 {}
N 980 10 980 420 {}
C {lab_pin.sym} 940 -20 0 0 {name=l19 lab=nb}
C {lab_pin.sym} 900 -300 2 0 {name=l20 lab=cn}
C {lab_pin.sym} 1060 -300 0 0 {name=l21 lab=cp}
C {lab_wire.sym} 980 -75 3 0 {name=w5 lab=tc}
T {0.11 mA, I x R = 0.32 V,
gain 6 on pk - rk} 1100 -360 0 0 0.15 0.15 {}
T {RCM drops 0.15 V, so an off
QC1 or QC2 keeps VCE below 1.6 V} 1010 -500 0 0 0.15 0.15 {}
T {tail from the vdd
reference, 0.11 mA} 1000 30 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1320 -260 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 -260 2 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1480 -260 0 1 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -260 0 0 {name=l23 lab=vss}
N 1340 -290 1340 -520 {}
N 1460 -290 1460 -520 {}
N 1340 -230 1340 -200 {}
N 1340 -200 1460 -200 {}
N 1460 -200 1460 -230 {}
C {sg13g2_pr/npn13G2.sym} 1420 -60 0 1 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 -60 0 0 {name=l24 lab=vss}
N 1400 -200 1400 -90 {}
C {lab_pin.sym} 1440 -60 2 0 {name=l25 lab=qbias}
C {sg13g2_pr/rppd.sym} 1400 60 0 0 {name=RS2 model=rppd spiceprefix=X w=0.5e-6 l=25e-6 b=0 m=1 body=vss}
N 1400 -30 1400 30 {}
N 1400 90 1400 420 {}
C {sg13g2_pr/cap_cmim.sym} 1280 -110 0 0 {name=CR model=cap_cmim spiceprefix=X w=18e-6 l=18e-6 m=1}
N 1400 -160 1280 -160 {}
N 1280 -160 1280 -140 {}
N 1280 -80 1280 420 {}
N 1280 -160 1100 -160 {}
C {lab_wire.sym} 1360 -160 0 0 {name=w6 lab=rk}
T {replica of the signal rectifier, same hold} 1290 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1840 -400 0 0 {name=RL4 model=rppd spiceprefix=X w=1e-6 l=1.8e-6 b=0 m=1 body=vss}
N 1840 -520 1840 -430 {}
C {sg13g2_pr/rppd.sym} 1680 -400 0 0 {name=RL3 model=rppd spiceprefix=X w=1e-6 l=1.8e-6 b=0 m=1 body=vss}
N 1680 -520 1680 -430 {}
C {sg13g2_pr/npn13G2.sym} 1860 -200 0 1 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1660 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1680 -200 2 0 {name=l27 lab=vss}
N 1840 -370 1840 -230 {}
N 1680 -370 1680 -230 {}
N 1840 -170 1840 -140 {}
N 1840 -140 1680 -140 {}
N 1680 -140 1680 -170 {}
C {sg13g2_pr/npn13G2.sym} 1780 -60 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -60 0 0 {name=l28 lab=vss}
N 1760 -140 1760 -90 {}
C {lab_pin.sym} 1800 -60 2 0 {name=l29 lab=qbias}
C {sg13g2_pr/rppd.sym} 1760 60 0 0 {name=RR model=rppd spiceprefix=X w=2e-6 l=3.6e-6 b=0 m=1 body=vss}
N 1760 -30 1760 30 {}
N 1760 90 1760 420 {}
N 1680 -300 1540 -300 {}
N 1540 -300 1540 -260 {}
N 1540 -260 1500 -260 {}
N 1840 -330 1260 -330 {}
N 1260 -330 1260 -260 {}
N 1260 -260 1300 -260 {}
C {lab_wire.sym} 1620 -300 0 0 {name=w7 lab=ra_p}
C {lab_wire.sym} 1800 -330 0 0 {name=w8 lab=ra_n}
C {lab_wire.sym} 1760 -115 3 0 {name=w9 lab=tr}
C {sg13g2_pr/cap_cpara.sym} 1580 -220 0 0 {name=C2 model=cparasitic spiceprefix=X C=3f}
N 1580 -300 1580 -250 {}
N 1580 -190 1580 -160 {}
C {lab_pin.sym} 1580 -160 2 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -290 0 0 {name=C5 model=cparasitic spiceprefix=X C=3f}
N 1260 -330 1200 -330 {}
N 1200 -330 1200 -320 {}
N 1200 -260 1200 -230 {}
C {lab_pin.sym} 1200 -230 2 0 {name=l31 lab=vss}
T {replica preamp, DC input
from the reference string} 1700 -500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=RC model=rppd spiceprefix=X w=1e-6 l=2.0e-6 b=0 m=1 body=vss}
N 2100 -520 2100 -430 {}
C {sg13g2_pr/rppd.sym} 2100 -260 0 0 {name=RT model=rppd spiceprefix=X w=4e-6 l=2.7e-6 b=0 m=1 body=vss}
N 2100 -370 2100 -290 {}
C {sg13g2_pr/rppd.sym} 2100 -60 0 0 {name=RB1 model=rppd spiceprefix=X w=0.5e-6 l=37.7e-6 b=0 m=1 body=vss}
N 2100 -230 2100 -90 {}
C {sg13g2_pr/rppd.sym} 2100 120 0 0 {name=RB2 model=rppd spiceprefix=X w=0.5e-6 l=8.3e-6 b=0 m=1 body=vss}
N 2100 -30 2100 90 {}
N 2100 150 2100 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 0 {name=MH model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2320 60 2 0 {name=l32 lab=vss}
N 2100 0 2320 0 {}
N 2320 0 2320 30 {}
N 2320 90 2320 420 {}
C {lab_pin.sym} 2280 60 0 0 {name=l33 lab=z}
N 2100 -330 1920 -330 {}
N 1920 -330 1920 -200 {}
N 1920 -200 1880 -200 {}
N 2100 -160 2000 -160 {}
N 2000 -160 2000 100 {}
N 2000 100 1620 100 {}
N 1620 100 1620 -200 {}
N 1620 -200 1640 -200 {}
C {lab_wire.sym} 2030 -330 0 0 {name=w10 lab=ref_p}
C {lab_wire.sym} 2040 -160 0 0 {name=w11 lab=ref_n}
C {lab_wire.sym} 2170 0 0 0 {name=w12 lab=hb}
T {RC 590 ohm puts the common mode
near VCC - 0.07 V, as the CTLE output} 2140 -440 0 0 0.15 0.15 {}
T {RT 195 ohm, a fixed share of VCC:
19.5 mV at 0.1 mA (deassert),
23.5 mV with RB2 shorted (assert)} 2140 -300 0 0 0.15 0.15 {}
T {a string, not npn sinks,
which would see 2 V VCE} 2150 -190 0 0 0.15 0.15 {}
T {MH shorts RB2 while sd is low,
4 um for about 0.3 kohm against 4.5 kohm} 2360 130 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2520 -300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 -300 2 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -300 0 1 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2680 -300 0 0 {name=l35 lab=vss}
N 2540 -330 2540 -520 {}
N 2680 -330 2680 -520 {}
C {lab_pin.sym} 2500 -300 0 0 {name=l36 lab=cp}
C {lab_pin.sym} 2720 -300 2 0 {name=l37 lab=cn}
C {sg13g2_pr/rppd.sym} 2540 -200 0 0 {name=R3 model=rppd spiceprefix=X w=1e-6 l=23e-6 b=0 m=1 body=vss}
N 2540 -270 2540 -230 {}
C {sg13g2_pr/rppd.sym} 2540 -80 0 0 {name=R4 model=rppd spiceprefix=X w=1e-6 l=31e-6 b=0 m=1 body=vss}
N 2540 -170 2540 -110 {}
N 2540 -50 2540 420 {}
C {sg13g2_pr/rppd.sym} 2680 -200 0 0 {name=R5 model=rppd spiceprefix=X w=1e-6 l=23e-6 b=0 m=1 body=vss}
N 2680 -270 2680 -230 {}
C {sg13g2_pr/rppd.sym} 2680 -80 0 0 {name=R6 model=rppd spiceprefix=X w=1e-6 l=31e-6 b=0 m=1 body=vss}
N 2680 -170 2680 -110 {}
N 2680 -50 2680 420 {}
C {lab_wire.sym} 2540 -140 3 0 {name=w13 lab=sp}
C {lab_wire.sym} 2680 -140 3 0 {name=w14 lab=sn}
T {divider, gates
near 0.75 V} 2380 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -380 0 1 {name=M3 model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=1 m=1}
C {lab_pin.sym} 2860 -380 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3020 -380 0 0 {name=M4 model=sg13_lv_pmos spiceprefix=X w=8u l=0.3u ng=1 m=1}
C {lab_pin.sym} 3040 -380 2 0 {name=l39 lab=vdd}
N 2860 -410 2860 -520 {}
N 3040 -410 3040 -520 {}
N 2900 -380 3000 -380 {}
N 2950 -380 2950 -320 {}
N 2950 -320 2860 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -200 0 0 {name=M1 model=sg13_lv_nmos spiceprefix=X w=8u l=0.3u ng=1 m=1}
C {lab_pin.sym} 2860 -200 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 -200 0 1 {name=M2 model=sg13_lv_nmos spiceprefix=X w=8u l=0.3u ng=1 m=1}
C {lab_pin.sym} 3040 -200 0 0 {name=l41 lab=vss}
N 2860 -350 2860 -230 {}
N 3040 -350 3040 -230 {}
N 2860 -170 2860 -140 {}
N 2860 -140 3040 -140 {}
N 3040 -140 3040 -170 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2930 -60 0 0 {name=M11 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {lab_pin.sym} 2950 -60 2 0 {name=l42 lab=vss}
N 2950 -140 2950 -90 {}
N 2950 -30 2950 420 {}
C {lab_pin.sym} 2910 -60 0 0 {name=l43 lab=nb}
N 2540 -150 2800 -150 {}
N 2800 -150 2800 -200 {}
N 2800 -200 2820 -200 {}
N 2680 -130 3100 -130 {}
N 3100 -130 3100 -200 {}
N 3100 -200 3080 -200 {}
C {lab_wire.sym} 2860 -290 3 0 {name=w15 lab=x}
C {lab_wire.sym} 3040 -260 3 0 {name=w16 lab=y}
C {lab_wire.sym} 2950 -100 3 0 {name=w17 lab=tm}
C {sg13g2_pr/rppd.sym} 3200 -400 0 0 {name=R7 model=rppd spiceprefix=X w=1e-6 l=20e-6 b=0 m=1 body=vss}
N 3200 -520 3200 -430 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -200 0 0 {name=M6 model=sg13_lv_nmos spiceprefix=X w=2u l=0.3u ng=1 m=1}
C {lab_pin.sym} 3200 -200 2 0 {name=l44 lab=vss}
N 3200 -370 3200 -230 {}
N 3200 -260 3140 -260 {}
N 3140 -260 3140 -200 {}
N 3140 -200 3160 -200 {}
N 3200 -170 3200 420 {}
C {lab_pin.sym} 3140 -260 0 0 {name=l45 lab=nb}
T {mirror comparator, wide
for gain at slow_hot} 2860 -480 0 0 0.15 0.15 {}
T {reference 0.1 mA} 3220 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 -380 0 0 {name=M7 model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3360 -380 2 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3340 -200 0 0 {name=M8 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3360 -200 2 0 {name=l47 lab=vss}
N 3360 -410 3360 -520 {}
N 3360 -170 3360 420 {}
N 3360 -350 3360 -230 {}
N 3320 -380 3320 -200 {}
N 3040 -290 3320 -290 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -380 0 0 {name=M9 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3500 -380 2 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -200 0 0 {name=M10 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
C {lab_pin.sym} 3500 -200 2 0 {name=l49 lab=vss}
N 3500 -410 3500 -520 {}
N 3500 -170 3500 420 {}
N 3500 -350 3500 -230 {}
N 3460 -380 3460 -200 {}
N 3360 -290 3460 -290 {}
N 3500 -290 3600 -290 {}
C {lab_pin.sym} 3600 -290 2 0 {name=l50 lab=sd}
T {drives 20 fF of
wire to the logic} 3520 -160 0 0 0.15 0.15 {}
C {lab_pin.sym} 3360 -300 0 0 {name=l51 lab=z}
C {sg13g2_pr/cap_cpara.sym} 3560 -220 0 0 {name=C3 model=cparasitic spiceprefix=X C=3f}
N 3560 -290 3560 -250 {}
N 3560 -190 3560 -160 {}
C {lab_pin.sym} 3560 -160 2 0 {name=l52 lab=vss}
T {threshold near the mirror's
balance point} 3280 -480 0 0 0.15 0.15 {}
