* ------------------------------------------------------------------------
* bias_vce.spice : bias stand-in with one HBT held at 1.9 V VCE
* ------------------------------------------------------------------------
.subckt bias en nbias qbias vcc vdd vss

* levels from dividers
rq1 vcc qbias 13k
rq2 qbias vss 10k
rn1 vcc nbias 30k
rn2 nbias vss 10k

* off HBTs at fixed collector voltages
vhigh chigh vss 1.9
XQ1 chigh vss vss vss npn13G2 Nx=1
vsafe csafe vss 1.2
XQ2 csafe vss vss vss npn13G2 Nx=1
.ends
