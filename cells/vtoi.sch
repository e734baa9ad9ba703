v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* vtoi.sch : Gm of prop - ref with acquisition pump
* ------------------------------------------------------------------------} -400 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -560 0 0 {name=p1 lab=prop_p}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=prop_n}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=ref_p}
C {ipin.sym} -400 -500 0 0 {name=p4 lab=ref_n}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=pd_en}
C {ipin.sym} -400 -460 0 0 {name=p6 lab=acq_up}
C {ipin.sym} -400 -440 0 0 {name=p7 lab=acq_dn}
C {opin.sym} -400 -420 0 0 {name=p8 lab=ctrl}
C {ipin.sym} -400 -400 0 0 {name=p9 lab=qbias}
C {iopin.sym} -400 -380 0 0 {name=p10 lab=vcc}
C {iopin.sym} -400 -360 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p12 lab=vss}
T {input followers and level shift} -40 -120 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 -50 0 0 {name=l1 lab=vcc}
N 0 -50 600 -50 {}
C {sg13g2_pr/npn13G2.sym} -20 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 0 0 0 {name=l2 lab=prop_p}
C {lab_pin.sym} 0 0 0 1 {name=l3 lab=vss}
N 0 -30 0 -50 {}
N 0 30 0 50 {}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=QF1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 0 0 0 {name=l4 lab=prop_p}
C {lab_pin.sym} 200 0 0 1 {name=l5 lab=vss}
N 200 -30 200 -50 {}
N 200 30 200 50 {}
C {sg13g2_pr/npn13G2.sym} 380 0 0 0 {name=QF1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 0 0 0 {name=l6 lab=prop_p}
C {lab_pin.sym} 400 0 0 1 {name=l7 lab=vss}
N 400 -30 400 -50 {}
N 400 30 400 50 {}
C {sg13g2_pr/npn13G2.sym} 580 0 0 0 {name=QF1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 0 0 0 {name=l8 lab=prop_p}
C {lab_pin.sym} 600 0 0 1 {name=l9 lab=vss}
N 600 -30 600 -50 {}
N 600 30 600 50 {}
T {followers to the lower level, 0.12 mA each
four instances average the kit's per-instance area error} 740 -12 0 0 0.15 0.15 {}
N 0 50 600 50 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RH1 model=rppd spiceprefix=X w=8e-6 l=23e-6 b=0 m=1 body=vss}
T {760 ohm shift keeps pair VBC under 0.3 V
where the hot slow mirror diode sits lowest
8 um wide to cut its spread} 200 82 0 0 0.15 0.15 {}
N 0 50 0 70 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CH1 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {bypass, five times the base load} 740 88 0 0 0.15 0.15 {}
N 600 50 600 70 {}
N 0 130 0 180 {}
N 600 130 600 180 {}
N 0 180 300 180 {}
N 300 180 600 180 {}
C {sg13g2_pr/rppd.sym} 300 285 0 0 {name=RK1 model=rppd spiceprefix=X w=4e-6 l=36e-6 b=0 m=1 body=vss}
N 300 180 300 255 {}
N 300 315 300 350 {}
C {lab_pin.sym} 300 350 0 0 {name=l1001 lab=vss}
T {2.4 kohm sink, its ratio to RH sets the shift,
so no sink transistor adds its VBE spread} 740 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 180 0 1 {name=l10 lab=bpp}
C {lab_pin.sym} 1400 -50 0 0 {name=l20 lab=vcc}
N 1400 -50 2000 -50 {}
C {sg13g2_pr/npn13G2.sym} 1380 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 0 0 0 {name=l21 lab=prop_n}
C {lab_pin.sym} 1400 0 0 1 {name=l22 lab=vss}
N 1400 -30 1400 -50 {}
N 1400 30 1400 50 {}
C {sg13g2_pr/npn13G2.sym} 1580 0 0 0 {name=QF2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 0 0 0 {name=l23 lab=prop_n}
C {lab_pin.sym} 1600 0 0 1 {name=l24 lab=vss}
N 1600 -30 1600 -50 {}
N 1600 30 1600 50 {}
C {sg13g2_pr/npn13G2.sym} 1780 0 0 0 {name=QF2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 0 0 0 {name=l25 lab=prop_n}
C {lab_pin.sym} 1800 0 0 1 {name=l26 lab=vss}
N 1800 -30 1800 -50 {}
N 1800 30 1800 50 {}
C {sg13g2_pr/npn13G2.sym} 1980 0 0 0 {name=QF2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1960 0 0 0 {name=l27 lab=prop_n}
C {lab_pin.sym} 2000 0 0 1 {name=l28 lab=vss}
N 2000 -30 2000 -50 {}
N 2000 30 2000 50 {}
T {followers to the lower level, 0.12 mA each
four instances average the kit's per-instance area error} 2140 -12 0 0 0.15 0.15 {}
N 1400 50 2000 50 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RH2 model=rppd spiceprefix=X w=8e-6 l=23e-6 b=0 m=1 body=vss}
T {760 ohm shift keeps pair VBC under 0.3 V
where the hot slow mirror diode sits lowest
8 um wide to cut its spread} 1600 82 0 0 0.15 0.15 {}
N 1400 50 1400 70 {}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=CH2 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {bypass, five times the base load} 2140 88 0 0 0.15 0.15 {}
N 2000 50 2000 70 {}
N 1400 130 1400 180 {}
N 2000 130 2000 180 {}
N 1400 180 1700 180 {}
N 1700 180 2000 180 {}
C {sg13g2_pr/rppd.sym} 1700 285 0 0 {name=RK2 model=rppd spiceprefix=X w=4e-6 l=36e-6 b=0 m=1 body=vss}
N 1700 180 1700 255 {}
N 1700 315 1700 350 {}
C {lab_pin.sym} 1700 350 0 0 {name=l1002 lab=vss}
T {2.4 kohm sink, its ratio to RH sets the shift,
so no sink transistor adds its VBE spread} 2140 272 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 180 0 1 {name=l29 lab=bpn}
C {lab_pin.sym} 0 550 0 0 {name=l39 lab=vcc}
N 0 550 600 550 {}
C {sg13g2_pr/npn13G2.sym} -20 600 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 600 0 0 {name=l40 lab=ref_p}
C {lab_pin.sym} 0 600 0 1 {name=l41 lab=vss}
N 0 570 0 550 {}
N 0 630 0 650 {}
C {sg13g2_pr/npn13G2.sym} 180 600 0 0 {name=QF3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 600 0 0 {name=l42 lab=ref_p}
C {lab_pin.sym} 200 600 0 1 {name=l43 lab=vss}
N 200 570 200 550 {}
N 200 630 200 650 {}
C {sg13g2_pr/npn13G2.sym} 380 600 0 0 {name=QF3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 600 0 0 {name=l44 lab=ref_p}
C {lab_pin.sym} 400 600 0 1 {name=l45 lab=vss}
N 400 570 400 550 {}
N 400 630 400 650 {}
C {sg13g2_pr/npn13G2.sym} 580 600 0 0 {name=QF3D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 600 0 0 {name=l46 lab=ref_p}
C {lab_pin.sym} 600 600 0 1 {name=l47 lab=vss}
N 600 570 600 550 {}
N 600 630 600 650 {}
T {followers to the lower level, 0.12 mA each
four instances average the kit's per-instance area error} 740 588 0 0 0.15 0.15 {}
N 0 650 600 650 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RH3 model=rppd spiceprefix=X w=8e-6 l=23e-6 b=0 m=1 body=vss}
T {760 ohm shift keeps pair VBC under 0.3 V
where the hot slow mirror diode sits lowest
8 um wide to cut its spread} 200 682 0 0 0.15 0.15 {}
N 0 650 0 670 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 0 0 {name=CH3 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {bypass, five times the base load} 740 688 0 0 0.15 0.15 {}
N 600 650 600 670 {}
N 0 730 0 780 {}
N 600 730 600 780 {}
N 0 780 300 780 {}
N 300 780 600 780 {}
C {sg13g2_pr/rppd.sym} 300 885 0 0 {name=RK3 model=rppd spiceprefix=X w=4e-6 l=36e-6 b=0 m=1 body=vss}
N 300 780 300 855 {}
N 300 915 300 950 {}
C {lab_pin.sym} 300 950 0 0 {name=l1003 lab=vss}
T {2.4 kohm sink, its ratio to RH sets the shift,
so no sink transistor adds its VBE spread} 740 872 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 780 0 1 {name=l48 lab=brp}
C {lab_pin.sym} 1400 550 0 0 {name=l58 lab=vcc}
N 1400 550 2000 550 {}
C {sg13g2_pr/npn13G2.sym} 1380 600 0 0 {name=QF4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 600 0 0 {name=l59 lab=ref_n}
C {lab_pin.sym} 1400 600 0 1 {name=l60 lab=vss}
N 1400 570 1400 550 {}
N 1400 630 1400 650 {}
C {sg13g2_pr/npn13G2.sym} 1580 600 0 0 {name=QF4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 600 0 0 {name=l61 lab=ref_n}
C {lab_pin.sym} 1600 600 0 1 {name=l62 lab=vss}
N 1600 570 1600 550 {}
N 1600 630 1600 650 {}
C {sg13g2_pr/npn13G2.sym} 1780 600 0 0 {name=QF4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 600 0 0 {name=l63 lab=ref_n}
C {lab_pin.sym} 1800 600 0 1 {name=l64 lab=vss}
N 1800 570 1800 550 {}
N 1800 630 1800 650 {}
C {sg13g2_pr/npn13G2.sym} 1980 600 0 0 {name=QF4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1960 600 0 0 {name=l65 lab=ref_n}
C {lab_pin.sym} 2000 600 0 1 {name=l66 lab=vss}
N 2000 570 2000 550 {}
N 2000 630 2000 650 {}
T {followers to the lower level, 0.12 mA each
four instances average the kit's per-instance area error} 2140 588 0 0 0.15 0.15 {}
N 1400 650 2000 650 {}
C {sg13g2_pr/rppd.sym} 1400 700 0 0 {name=RH4 model=rppd spiceprefix=X w=8e-6 l=23e-6 b=0 m=1 body=vss}
T {760 ohm shift keeps pair VBC under 0.3 V
where the hot slow mirror diode sits lowest
8 um wide to cut its spread} 1600 682 0 0 0.15 0.15 {}
N 1400 650 1400 670 {}
C {sg13g2_pr/cap_cmim.sym} 2000 700 0 0 {name=CH4 model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {bypass, five times the base load} 2140 688 0 0 0.15 0.15 {}
N 2000 650 2000 670 {}
N 1400 730 1400 780 {}
N 2000 730 2000 780 {}
N 1400 780 1700 780 {}
N 1700 780 2000 780 {}
C {sg13g2_pr/rppd.sym} 1700 885 0 0 {name=RK4 model=rppd spiceprefix=X w=4e-6 l=36e-6 b=0 m=1 body=vss}
N 1700 780 1700 855 {}
N 1700 915 1700 950 {}
C {lab_pin.sym} 1700 950 0 0 {name=l1004 lab=vss}
T {2.4 kohm sink, its ratio to RH sets the shift,
so no sink transistor adds its VBE spread} 2140 872 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 780 0 1 {name=l67 lab=brn}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RQ model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
T {2 kohm bounds BC current, op converges} 2840 12 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 100 0 0 {name=CQ model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
T {holds the reference base} 2840 112 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 -30 0 0 {name=l77 lab=qbias}
N 2800 30 2800 70 {}
C {lab_pin.sym} 2800 70 0 1 {name=l78 lab=qbi}
C {lab_pin.sym} 2800 130 0 0 {name=l79 lab=vss}
T {switching pairs and collector mirrors} -40 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1300 0 0 {name=MA model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {four 20/1 units, long for matching} 40 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1400 0 0 {name=MAC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode, own well} 40 1412 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1270 0 0 {name=l1005 lab=vcc}
C {lab_pin.sym} -40 1300 0 0 {name=l1006 lab=na}
N 0 1300 0 1270 {}
N 0 1330 0 1370 {}
C {lab_pin.sym} -40 1400 0 0 {name=l1007 lab=pcas}
N 0 1400 0 1370 {}
N 0 1430 0 1470 {}
C {sg13g2_pr/npn13G2.sym} -20 1500 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -40 1500 0 0 {name=l1008 lab=bpp}
C {lab_pin.sym} 0 1500 0 1 {name=l1009 lab=vss}
C {sg13g2_pr/npn13G2.sym} 180 1500 0 0 {name=QP1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 160 1500 0 0 {name=l1010 lab=bpp}
C {lab_pin.sym} 200 1500 0 1 {name=l1011 lab=vss}
N 0 1470 200 1470 {}
N 0 1530 200 1530 {}
C {sg13g2_pr/npn13G2.sym} 380 1500 0 0 {name=QP1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 1500 0 0 {name=l1012 lab=bpp}
C {lab_pin.sym} 400 1500 0 1 {name=l1013 lab=vss}
N 200 1470 400 1470 {}
N 200 1530 400 1530 {}
C {sg13g2_pr/npn13G2.sym} 580 1500 0 0 {name=QP1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 1500 0 0 {name=l1014 lab=bpp}
C {lab_pin.sym} 600 1500 0 1 {name=l1015 lab=vss}
N 400 1470 600 1470 {}
N 400 1530 600 1530 {}
T {prop pair, four units each side
average the area error} 60 1436 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1470 0 1 {name=l1016 lab=na}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1600 0 0 {name=MT1 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=5}
T {2.5x reference, 10/2 units for matching} 40 1612 0 0 0.15 0.15 {}
N 0 1530 0 1570 {}
C {lab_pin.sym} 0 1630 0 0 {name=l1017 lab=vss}
C {lab_pin.sym} -40 1600 0 0 {name=l1018 lab=gt}
C {lab_pin.sym} 0 1600 0 1 {name=l1019 lab=vss}
N 600 1530 800 1530 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1300 0 0 {name=MB model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {four 20/1 units, long for matching} 840 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1400 0 0 {name=MBC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode, own well} 840 1412 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1270 0 0 {name=l1020 lab=vcc}
C {lab_pin.sym} 760 1300 0 0 {name=l1021 lab=nb}
N 800 1300 800 1270 {}
N 800 1330 800 1370 {}
C {lab_pin.sym} 760 1400 0 0 {name=l1022 lab=pcas}
N 800 1400 800 1370 {}
N 800 1430 800 1470 {}
C {sg13g2_pr/npn13G2.sym} 780 1500 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 1500 0 0 {name=l1023 lab=bpn}
C {lab_pin.sym} 800 1500 0 1 {name=l1024 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 1500 0 0 {name=QP2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 1500 0 0 {name=l1025 lab=bpn}
C {lab_pin.sym} 1000 1500 0 1 {name=l1026 lab=vss}
N 800 1470 1000 1470 {}
N 800 1530 1000 1530 {}
C {sg13g2_pr/npn13G2.sym} 1180 1500 0 0 {name=QP2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1160 1500 0 0 {name=l1027 lab=bpn}
C {lab_pin.sym} 1200 1500 0 1 {name=l1028 lab=vss}
N 1000 1470 1200 1470 {}
N 1000 1530 1200 1530 {}
C {sg13g2_pr/npn13G2.sym} 1380 1500 0 0 {name=QP2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1360 1500 0 0 {name=l1029 lab=bpn}
C {lab_pin.sym} 1400 1500 0 1 {name=l1030 lab=vss}
N 1200 1470 1400 1470 {}
N 1200 1530 1400 1530 {}
T {prop pair, switches fully} 860 1436 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 1470 0 1 {name=l1031 lab=nb}
C {lab_pin.sym} 1400 1530 0 1 {name=l1032 lab=ep}
C {sg13g2_pr/npn13G2.sym} 1580 1500 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 1500 0 0 {name=l1033 lab=brp}
C {lab_pin.sym} 1600 1500 0 1 {name=l1034 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1780 1500 0 0 {name=QR1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 1500 0 0 {name=l1035 lab=brp}
C {lab_pin.sym} 1800 1500 0 1 {name=l1036 lab=vss}
N 1600 1470 1800 1470 {}
N 1600 1530 1800 1530 {}
C {sg13g2_pr/npn13G2.sym} 1980 1500 0 0 {name=QR1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1960 1500 0 0 {name=l1037 lab=brp}
C {lab_pin.sym} 2000 1500 0 1 {name=l1038 lab=vss}
N 1800 1470 2000 1470 {}
N 1800 1530 2000 1530 {}
C {sg13g2_pr/npn13G2.sym} 2180 1500 0 0 {name=QR1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2160 1500 0 0 {name=l1039 lab=brp}
C {lab_pin.sym} 2200 1500 0 1 {name=l1040 lab=vss}
N 2000 1470 2200 1470 {}
N 2000 1530 2200 1530 {}
T {ref pair, collectors crossed} 1660 1436 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1470 0 1 {name=l1041 lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 1600 0 0 {name=MT2 model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=5}
T {2.5x reference, 10/2 units for matching} 1640 1612 0 0 0.15 0.15 {}
N 1600 1530 1600 1570 {}
C {lab_pin.sym} 1600 1630 0 0 {name=l1042 lab=vss}
C {lab_pin.sym} 1560 1600 0 0 {name=l1043 lab=gt}
C {lab_pin.sym} 1600 1600 0 1 {name=l1044 lab=vss}
N 2200 1530 2400 1530 {}
C {sg13g2_pr/npn13G2.sym} 2380 1500 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2360 1500 0 0 {name=l1045 lab=brn}
C {lab_pin.sym} 2400 1500 0 1 {name=l1046 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2580 1500 0 0 {name=QR2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2560 1500 0 0 {name=l1047 lab=brn}
C {lab_pin.sym} 2600 1500 0 1 {name=l1048 lab=vss}
N 2400 1470 2600 1470 {}
N 2400 1530 2600 1530 {}
C {sg13g2_pr/npn13G2.sym} 2780 1500 0 0 {name=QR2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2760 1500 0 0 {name=l1049 lab=brn}
C {lab_pin.sym} 2800 1500 0 1 {name=l1050 lab=vss}
N 2600 1470 2800 1470 {}
N 2600 1530 2800 1530 {}
C {sg13g2_pr/npn13G2.sym} 2980 1500 0 0 {name=QR2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2960 1500 0 0 {name=l1051 lab=brn}
C {lab_pin.sym} 3000 1500 0 1 {name=l1052 lab=vss}
N 2800 1470 3000 1470 {}
N 2800 1530 3000 1530 {}
T {ref pair, collectors crossed} 2460 1436 0 0 0.15 0.15 {}
C {lab_pin.sym} 2400 1470 0 1 {name=l1053 lab=na}
C {lab_pin.sym} 3000 1530 0 1 {name=l1054 lab=er}
T {output into ctrl} 3140 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 1300 0 0 {name=MO model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=1}
T {1:4 source into ctrl} 3240 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3180 1400 0 0 {name=MOC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=1}
T {cascode holds the ratio over ctrl} 3240 1412 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 1500 0 0 {name=MNOC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=1}
T {cascode holds the ratio over ctrl} 3240 1512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 1600 0 0 {name=MNO model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=1 m=1}
T {1:4 sink into ctrl} 3240 1612 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 1270 0 0 {name=l1055 lab=vcc}
C {lab_pin.sym} 3160 1300 0 0 {name=l1056 lab=na}
N 3200 1300 3200 1270 {}
N 3200 1330 3200 1370 {}
C {lab_pin.sym} 3160 1400 0 0 {name=l1057 lab=pcas}
N 3200 1400 3200 1370 {}
N 3200 1430 3200 1470 {}
C {lab_pin.sym} 3200 1470 0 1 {name=l1058 lab=ctrl}
C {lab_pin.sym} 3160 1500 0 0 {name=l1059 lab=ncas}
C {lab_pin.sym} 3200 1500 0 1 {name=l1060 lab=vss}
N 3200 1530 3200 1570 {}
C {lab_pin.sym} 3200 1630 0 0 {name=l1061 lab=vss}
C {lab_pin.sym} 3160 1600 0 0 {name=l1062 lab=nd}
C {lab_pin.sym} 3200 1600 0 1 {name=l1063 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 1300 0 0 {name=MBN model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {1:1 copy, so the sink divides at full current} 3640 1312 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 1400 0 0 {name=MBNC model=sg13_hv_pmos spiceprefix=X w=20u l=1u ng=1 m=4}
T {cascode} 3640 1412 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 1500 0 0 {name=MNDC model=sg13_hv_nmos spiceprefix=X w=80u l=1u ng=1 m=4}
T {four units, same VDS as MNO} 3640 1512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 1600 0 0 {name=MND model=sg13_hv_nmos spiceprefix=X w=40u l=1u ng=1 m=4}
T {sink diode, four units, wide for low VDS} 3640 1612 0 0 0.15 0.15 {}
C {lab_pin.sym} 3600 1270 0 0 {name=l1064 lab=vcc}
C {lab_pin.sym} 3560 1300 0 0 {name=l1065 lab=nb}
N 3600 1300 3600 1270 {}
N 3600 1330 3600 1370 {}
C {lab_pin.sym} 3560 1400 0 0 {name=l1066 lab=pcas}
N 3600 1400 3600 1370 {}
N 3600 1430 3600 1470 {}
C {lab_pin.sym} 3600 1470 0 1 {name=l1067 lab=nd}
C {lab_pin.sym} 3560 1500 0 0 {name=l1068 lab=ncas}
C {lab_pin.sym} 3600 1500 0 1 {name=l1069 lab=vss}
N 3600 1530 3600 1570 {}
C {lab_pin.sym} 3600 1630 0 0 {name=l1070 lab=vss}
C {lab_pin.sym} 3560 1600 0 0 {name=l1071 lab=nd}
C {lab_pin.sym} 3600 1600 0 1 {name=l1072 lab=vss}
T {reference and cascode bias} -40 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 1900 0 0 {name=MPR model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference diode} 40 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -20 2000 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
T {reference from qbias} 40 2012 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RB model=rppd spiceprefix=X w=1e-6 l=25.6e-6 b=0 m=1 body=vss}
T {6.7 kohm sets 46 uA for K_PD} 40 2112 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1870 0 0 {name=l125 lab=vcc}
C {lab_pin.sym} -40 1900 0 0 {name=l126 lab=pg}
N 0 1900 0 1870 {}
N 0 1930 0 1970 {}
C {lab_pin.sym} 0 1970 0 1 {name=l127 lab=pg}
C {lab_pin.sym} -40 2000 0 0 {name=l128 lab=qbi}
C {lab_pin.sym} 0 2000 0 1 {name=l129 lab=vss}
N 0 2030 0 2070 {}
C {lab_pin.sym} 0 2130 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1900 0 0 {name=MPT model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference to the tail diode} 460 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=MNT model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=1 m=2}
T {tail diode, 10/2 units like the tails} 460 2012 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1870 0 0 {name=l131 lab=vcc}
C {lab_pin.sym} 380 1900 0 0 {name=l132 lab=pg}
N 420 1900 420 1870 {}
N 420 1930 420 1970 {}
C {lab_pin.sym} 420 1970 0 1 {name=l133 lab=gt}
C {lab_pin.sym} 420 2030 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l135 lab=gt}
C {lab_pin.sym} 420 2000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2000 0 0 {name=MNS model=sg13_hv_nmos spiceprefix=X w=20u l=0.45u ng=1 m=1}
N 420 1970 840 1970 {}
C {lab_pin.sym} 800 2000 0 0 {name=l137 lab=pd_en_b}
C {lab_pin.sym} 840 2030 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 840 2000 0 1 {name=l139 lab=vss}
T {wide, holds tails off at 110 C} 880 2012 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1900 0 0 {name=MPN model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference to the pump diode} 1300 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 2000 0 0 {name=MNR model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {pump reference diode} 1300 2012 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1870 0 0 {name=l140 lab=vcc}
C {lab_pin.sym} 1220 1900 0 0 {name=l141 lab=pg}
N 1260 1900 1260 1870 {}
N 1260 1930 1260 1970 {}
C {lab_pin.sym} 1260 1970 0 1 {name=l142 lab=gn}
C {lab_pin.sym} 1260 2030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l144 lab=gn}
C {lab_pin.sym} 1260 2000 0 1 {name=l145 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 1900 0 0 {name=RPK model=rppd spiceprefix=X w=1e-6 l=26.6e-6 b=0 m=1 body=vss}
T {drop sets the mirror VSD} 1740 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=MPK model=sg13_hv_pmos spiceprefix=X w=10u l=0.5u ng=1 m=1}
T {cascode gate reference} 1740 2012 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2100 0 0 {name=MNK2 model=sg13_hv_nmos spiceprefix=X w=10u l=1u ng=1 m=1}
T {reference copy} 1740 2112 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1870 0 0 {name=l146 lab=vcc}
N 1700 1930 1700 1970 {}
C {lab_pin.sym} 1660 2000 0 0 {name=l147 lab=pcas}
N 1700 2000 1700 1970 {}
N 1700 2030 1700 2070 {}
C {lab_pin.sym} 1700 2070 0 1 {name=l148 lab=pcas}
C {lab_pin.sym} 1700 2130 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 1660 2100 0 0 {name=l150 lab=gn}
C {lab_pin.sym} 1700 2100 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1900 0 0 {name=MPK2 model=sg13_hv_pmos spiceprefix=X w=26.7u l=1u ng=1 m=1}
T {reference copy} 2160 1912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=MNK model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
T {cascode gate reference} 2160 2012 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2120 2100 0 0 {name=RNK model=rppd spiceprefix=X w=1e-6 l=7.4e-6 b=0 m=1 body=vss}
T {drop sets the sink VDS} 2160 2112 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1870 0 0 {name=l152 lab=vcc}
C {lab_pin.sym} 2080 1900 0 0 {name=l153 lab=pg}
N 2120 1900 2120 1870 {}
N 2120 1930 2120 1970 {}
C {lab_pin.sym} 2120 1970 0 1 {name=l154 lab=ncas}
C {lab_pin.sym} 2080 2000 0 0 {name=l155 lab=ncas}
C {lab_pin.sym} 2120 2000 0 1 {name=l156 lab=vss}
N 2120 2030 2120 2070 {}
C {lab_pin.sym} 2120 2130 0 0 {name=l157 lab=vss}
T {acquisition pump and hold} -40 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 2500 0 0 {name=MPA model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {one fifth, about 10 uA up} 40 2512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 2600 0 0 {name=MSU model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {up switch} 40 2612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 2700 0 0 {name=MSD model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {down switch} 40 2712 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 2800 0 0 {name=MNA model=sg13_hv_nmos spiceprefix=X w=2u l=1u ng=1 m=1}
T {one fifth, about 10 uA down} 40 2812 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 2470 0 0 {name=l158 lab=vcc}
C {lab_pin.sym} -40 2500 0 0 {name=l159 lab=pg}
N 0 2500 0 2470 {}
N 0 2530 0 2570 {}
C {lab_pin.sym} -40 2600 0 0 {name=l160 lab=up_b}
C {lab_pin.sym} 0 2600 0 1 {name=l161 lab=vcc}
N 0 2630 0 2670 {}
C {lab_pin.sym} 0 2670 0 1 {name=l162 lab=ctrl}
C {lab_pin.sym} -40 2700 0 0 {name=l163 lab=acq_dn}
C {lab_pin.sym} 0 2700 0 1 {name=l164 lab=vss}
N 0 2730 0 2770 {}
C {lab_pin.sym} 0 2830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} -40 2800 0 0 {name=l166 lab=gn}
C {lab_pin.sym} 0 2800 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2500 0 0 {name=MPL model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {shifter load} 460 2512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2600 0 0 {name=MNL model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {shifts acq_up to the vcc domain} 460 2612 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2470 0 0 {name=l168 lab=vcc}
C {lab_pin.sym} 380 2500 0 0 {name=l169 lab=pg}
N 420 2500 420 2470 {}
N 420 2530 420 2570 {}
C {lab_pin.sym} 420 2570 0 1 {name=l170 lab=up_b}
C {lab_pin.sym} 420 2630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 380 2600 0 0 {name=l172 lab=acq_up}
C {lab_pin.sym} 420 2600 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 2500 0 0 {name=MPH model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {pump-sized load, low only when both are high} 880 2512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2600 0 0 {name=MNH1 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {acq_up leg of the nand} 880 2612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 2700 0 0 {name=MNH2 model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {acq_dn leg of the nand} 880 2712 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 2470 0 0 {name=l174 lab=vcc}
C {lab_pin.sym} 800 2500 0 0 {name=l175 lab=pg}
N 840 2500 840 2470 {}
N 840 2530 840 2570 {}
C {lab_pin.sym} 840 2570 0 1 {name=l176 lab=hold_b}
C {lab_pin.sym} 800 2600 0 0 {name=l177 lab=acq_up}
C {lab_pin.sym} 840 2600 0 1 {name=l178 lab=vss}
N 840 2630 840 2670 {}
C {lab_pin.sym} 840 2730 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 800 2700 0 0 {name=l180 lab=acq_dn}
C {lab_pin.sym} 840 2700 0 1 {name=l181 lab=vss}
C {sg13g2_pr/rppd.sym} 1260 2500 0 0 {name=RHD1 model=rppd spiceprefix=X w=4e-6 l=108e-6 b=0 m=1 body=vss}
T {0.44 vcc, middle of every band's tuning} 1300 2512 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 2600 0 0 {name=RHD2 model=rppd spiceprefix=X w=4e-6 l=85e-6 b=0 m=1 body=vss}
T {about 0.2 mA, so ctrl settles in 0.1 us} 1300 2612 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 2470 0 0 {name=l182 lab=vcc}
N 1260 2530 1260 2570 {}
C {lab_pin.sym} 1260 2630 0 0 {name=l183 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 2600 0 0 {name=CHD model=cap_cmim spiceprefix=X w=10e-6 l=10e-6 m=1}
N 1260 2570 2000 2570 {}
C {lab_pin.sym} 2000 2630 0 0 {name=l184 lab=vss}
T {holds the tap while the switch closes} 2020 2612 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 2600 0 0 {name=MHS model=sg13_hv_pmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {thick pMOS, well at vcc, pA when off} 2240 2612 0 0 0.15 0.15 {}
C {lab_pin.sym} 2200 2570 0 0 {name=l185 lab=hmid}
C {lab_pin.sym} 2200 2630 0 0 {name=l186 lab=ctrl}
C {lab_pin.sym} 2160 2600 0 0 {name=l187 lab=hold_b}
C {lab_pin.sym} 2200 2600 0 1 {name=l188 lab=vcc}
N 2000 2570 2220 2570 {}
T {enable inverter} 2580 2380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2500 0 0 {name=MIP model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u ng=1 m=1}
T {pd_en_b for the tail shunt} 2660 2512 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2600 0 0 {name=MIN model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u ng=1 m=1}
C {lab_pin.sym} 2620 2470 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 2580 2500 0 0 {name=l190 lab=pd_en}
N 2620 2500 2620 2470 {}
N 2620 2530 2620 2570 {}
C {lab_pin.sym} 2620 2570 0 1 {name=l191 lab=pd_en_b}
C {lab_pin.sym} 2620 2630 0 0 {name=l192 lab=vss}
C {lab_pin.sym} 2580 2600 0 0 {name=l193 lab=pd_en}
C {lab_pin.sym} 2620 2600 0 1 {name=l194 lab=vss}
T {wire loads} -40 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW1 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 0 2970 0 0 {name=l195 lab=bpp}
C {lab_pin.sym} 0 3030 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 3000 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 160 2970 0 0 {name=l197 lab=bpn}
C {lab_pin.sym} 160 3030 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3000 0 0 {name=CW3 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 320 2970 0 0 {name=l199 lab=brp}
C {lab_pin.sym} 320 3030 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3000 0 0 {name=CW4 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 480 2970 0 0 {name=l201 lab=brn}
C {lab_pin.sym} 480 3030 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3000 0 0 {name=CW5 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 640 2970 0 0 {name=l203 lab=ep}
C {lab_pin.sym} 640 3030 0 0 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=CW6 model=cparasitic spiceprefix=X C=3f}
C {lab_pin.sym} 800 2970 0 0 {name=l205 lab=er}
C {lab_pin.sym} 800 3030 0 0 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3000 0 0 {name=CW7 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 960 2970 0 0 {name=l207 lab=na}
C {lab_pin.sym} 960 3030 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 3000 0 0 {name=CW8 model=cparasitic spiceprefix=X C=5f}
C {lab_pin.sym} 1120 2970 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 1120 3030 0 0 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3000 0 0 {name=CW9 model=cparasitic spiceprefix=X C=10f}
C {lab_pin.sym} 1280 2970 0 0 {name=l211 lab=ctrl}
C {lab_pin.sym} 1280 3030 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MHI model=sg13_hv_pmos spiceprefix=X w=5.33u l=1u ng=1 m=1}
T {pump-sized load, high while holding} 1460 2712 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2670 0 0 {name=l213 lab=vcc}
C {lab_pin.sym} 1380 2700 0 0 {name=l214 lab=pg}
C {lab_pin.sym} 1420 2700 0 1 {name=l215 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2800 0 0 {name=MNHI model=sg13_hv_nmos spiceprefix=X w=2u l=0.45u ng=1 m=1}
T {hold for the nMOS switch} 1460 2812 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 2800 0 0 {name=l216 lab=hold_b}
C {lab_pin.sym} 1420 2800 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1420 2830 0 0 {name=l218 lab=vss}
N 1420 2730 1420 2770 {}
C {lab_pin.sym} 1420 2750 0 1 {name=l219 lab=hold}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 2780 0 0 {name=MHN model=sg13_hv_nmos spiceprefix=X w=10u l=0.45u ng=1 m=1}
T {nMOS passes the tap, the pMOS alone is weak there} 2240 2792 0 0 0.15 0.15 {}
N 2200 2630 2200 2750 {}
C {lab_pin.sym} 2160 2780 0 0 {name=l220 lab=hold}
C {lab_pin.sym} 2200 2780 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2200 2810 0 0 {name=l222 lab=hmid}
T {idle diode bleeds} 2480 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2000 0 0 {name=MLA model=sg13_hv_nmos spiceprefix=X w=1.1u l=2u ng=1 m=1}
T {1.1/2 copy of the tail diode, 2.5 uA keeps
na off vcc when nb takes all, pairs under 1.6 V VCE} 2580 2012 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1970 0 0 {name=l2001 lab=na}
C {lab_pin.sym} 2500 2000 0 0 {name=l2003 lab=gt}
C {lab_pin.sym} 2540 2000 0 1 {name=l2004 lab=vss}
C {lab_pin.sym} 2540 2030 0 0 {name=l2005 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 2200 0 0 {name=MLB model=sg13_hv_nmos spiceprefix=X w=1.1u l=2u ng=1 m=1}
T {the same bleed on nb} 2580 2212 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 2170 0 0 {name=l2006 lab=nb}
C {lab_pin.sym} 2500 2200 0 0 {name=l2007 lab=gt}
C {lab_pin.sym} 2540 2200 0 1 {name=l2008 lab=vss}
C {lab_pin.sym} 2540 2230 0 0 {name=l2009 lab=vss}
