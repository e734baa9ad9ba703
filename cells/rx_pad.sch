v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------
* rx_pad.sch : ESD diodes and pad capacitance, 200 fF a side
* ------------------------------------------------------------------------} -400 -600 0 0 0.3 0.3 {}
C {iopin.sym} -400 -480 0 0 {name=p1 lab=pad_p}
C {iopin.sym} -400 -450 0 0 {name=p2 lab=pad_n}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vss}
N -200 -260 1300 -260 {}
C {lab_pin.sym} -200 -260 0 0 {name=l1 lab=vcc}
N -200 260 1300 260 {}
C {lab_pin.sym} -200 260 0 0 {name=l2 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -120 0 0 {name=D1p model=diodevdd_2kv spiceprefix=X m=1}
C {sg13g2_pr/diodevss_2kv.sym} 0 120 0 0 {name=D2p model=diodevss_2kv spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 300 120 0 0 {name=C1p model=cparasitic spiceprefix=X C=152f}
N 0 -260 0 -150 {}
N 0 -90 0 0 {}
N 0 0 0 90 {}
N 0 150 0 260 {}
N -160 0 300 0 {}
N 300 0 300 90 {}
N 300 150 300 260 {}
C {lab_pin.sym} -160 0 0 0 {name=l3 lab=pad_p}
C {lab_pin.sym} -30 -120 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -30 120 0 0 {name=l5 lab=vcc}
T {kit ESD to vcc,
26 fF at vtt} 130 -140 0 0 0.2 0.2 {}
T {kit ESD to vss,
21 fF at vtt} 130 100 0 0 0.2 0.2 {}
T {pad, 152 fF brings
the side to 200 fF} 400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 800 -120 0 0 {name=D1n model=diodevdd_2kv spiceprefix=X m=1}
C {sg13g2_pr/diodevss_2kv.sym} 800 120 0 0 {name=D2n model=diodevss_2kv spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 1100 120 0 0 {name=C1n model=cparasitic spiceprefix=X C=152f}
N 800 -260 800 -150 {}
N 800 -90 800 0 {}
N 800 0 800 90 {}
N 800 150 800 260 {}
N 640 0 1100 0 {}
N 1100 0 1100 90 {}
N 1100 150 1100 260 {}
C {lab_pin.sym} 640 0 0 0 {name=l6 lab=pad_n}
C {lab_pin.sym} 770 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 770 120 0 0 {name=l8 lab=vcc}
T {kit ESD to vcc,
26 fF at vtt} 930 -140 0 0 0.2 0.2 {}
T {kit ESD to vss,
21 fF at vtt} 930 100 0 0 0.2 0.2 {}
T {pad, 152 fF brings
the side to 200 fF} 1200 100 0 0 0.2 0.2 {}
T {The kit bondpad model is empty, so the pad is the cap_cpara here.
Each side sums to 200 fF with the pad held at vcc - 0.35 V.} -200 360 0 0 0.2 0.2 {}
