* ------------------------------------------------------------------------
* rx_frontend.spice : pad, termination, two CTLE stages, limiter
* ------------------------------------------------------------------------
.subckt rx_frontend pad_p pad_n out_p out_n ctle_p ctle_n boost0 boost1 boost2 qbias vcc vdd vss

* pad and termination
Xpad      pad_p pad_n vcc vss                      rx_pad
Xterm     pad_p pad_n vcc vss                      rx_term

* equalizer, both stages on one code
Xctle1    pad_p pad_n mid_p mid_n
+         boost0 boost1 boost2 qbias vcc vdd vss   ctle
Xctle2    mid_p mid_n ctle_p ctle_n
+         boost0 boost1 boost2 qbias vcc vdd vss   ctle

* limiter to pd_core
Xlim      ctle_p ctle_n out_p out_n qbias vcc vss  lim_buf

* signal detect on the CTLE output, sd to the logic
Xsd       ctle_p ctle_n sd qbias vcc vdd vss       sig_det

* wire loads between blocks
XCw1p     pad_p  vss  cparasitic C=5f
XCw1n     pad_n  vss  cparasitic C=5f
XCw2p     mid_p  vss  cparasitic C=5f
XCw2n     mid_n  vss  cparasitic C=5f
XCw3p     ctle_p vss  cparasitic C=5f
XCw3n     ctle_n vss  cparasitic C=5f
XCw4p     out_p  vss  cparasitic C=10f
XCw4n     out_n  vss  cparasitic C=10f
XCw5      sd     vss  cparasitic C=20f           $ sd to the logic's synchroniser
.ends rx_frontend
