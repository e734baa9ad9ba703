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
C {iopin.sym} -400 -460 0 0 {name=p2 lab=pad_n}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 -420 0 0 {name=p4 lab=vss}
C {sg13g2_pr/diodevdd_2kv.sym} 0 0 0 0 {name=D1p model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=pad_p}
C {lab_pin.sym} -30 0 0 0 {name=l3 lab=vss}
T {kit ESD to vcc} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevss_2kv.sym} 260 0 0 0 {name=D2p model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 230 0 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=pad_p}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=vss}
T {kit ESD to vss} 300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=C1p model=cparasitic spiceprefix=X C=152f}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=pad_p}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=vss}
T {pad, diodes add 48 fF at vtt} 560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 200 0 0 {name=D1n model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=vcc}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=pad_n}
C {lab_pin.sym} -30 200 0 0 {name=l11 lab=vss}
T {kit ESD to vcc} 40 240 0 0 0.15 0.15 {}
C {sg13g2_pr/diodevss_2kv.sym} 260 200 0 0 {name=D2n model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 230 200 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} 260 170 0 0 {name=l13 lab=pad_n}
C {lab_pin.sym} 260 230 0 0 {name=l14 lab=vss}
T {kit ESD to vss} 300 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 200 0 0 {name=C1n model=cparasitic spiceprefix=X C=152f}
C {lab_pin.sym} 520 170 0 0 {name=l15 lab=pad_n}
C {lab_pin.sym} 520 230 0 0 {name=l16 lab=vss}
T {pad, diodes add 48 fF at vtt} 560 240 0 0 0.15 0.15 {}
T {The kit bondpad model is empty, so the pad is the cap_cpara here.\nEach side sums to 200 fF with the pad held at vcc - 0.35 V.} 0 440 0 0 0.2 0.2 {}
