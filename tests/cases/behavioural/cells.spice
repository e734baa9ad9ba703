* ------------------------------------------------------------------------
* cells.spice : behavioural twins of the remcdr leaf cells
* ------------------------------------------------------------------------
* Every CML stage is gated by its bias pin (qbias above 0.8 V, nbias above
* 0.4 V), so both outputs rise to vcc when a bias net is left unconnected,
* as a real tail would. Latches keep their state on their own output nodes,
* so an .ic on q_p and q_n sets a divider's start state.

* ------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------
.subckt rx_pad pad_p pad_n vcc vss
Cpad_p   pad_p  vss  200f                    $ pad, ESD and bump per side
Cpad_n   pad_n  vss  200f
Rvcc     vcc    vss  1e12                    $ keeps the unused supply pin in the netlist
.ends rx_pad

.subckt rx_term in_p in_n vcc vss
Vtt      vcc    vtt  0.35                    $ VTT at vcc - 0.35 V
Ctt      vtt    vss  10p                     $ divider bypass
Rterm_p  in_p   vtt  50
Rterm_n  in_n   vtt  50
Rdivider vcc    vss  5k                      $ divider current, 0.5 mA
.ends rx_term

.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 qbias vcc vdd vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f
Cb0      boost0 vss  2f
Cb1      boost1 vss  2f
Cb2      boost2 vss  2f

* A linear stage, so its output sits at vcc - 0.3 V with up to 0.3 V per
* side, as the transistor cell does, and stays within 1.2 dB of linear at
* 0.4 V differential input.

* boost code
Bcode    code   vss  V = 0.5*(1+tanh((v(boost0,vss)-0.5*v(vdd,vss))/0.03))
+                      + (1+tanh((v(boost1,vss)-0.5*v(vdd,vss))/0.03))
+                      + 2*(1+tanh((v(boost2,vss)-0.5*v(vdd,vss))/0.03))
* DC over HF gain for 8/7 dB of peaking at 8 GHz per code step, with the
* pole at 12 GHz (x = 8/12). Code 0 gives 1, so the stage is flat. The abs
* only guards Newton iterates with a negative code. DC gain is 1 at every
* code.
Bratio   ratio  vss  V = 0.666667/sqrt(abs(1.444444*exp(0.2631526*v(code))-1))

* zero and first pole
Blpdrive lpd    vss  V = v(in_p,in_n)
Rlp      lpd    lp   1k
Clp      lp     vss  13.263f                 $ 12 GHz pole
Bgain    lin    vss  V = v(in_p,in_n)/v(ratio) + (1-1/v(ratio))*v(lp)

* output pair
Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bout_p   op     vcc  V = -0.3*v(gate)*(1-tanh(v(lin)/0.6))
Bout_n   on     vcc  V = -0.3*v(gate)*(1+tanh(v(lin)/0.6))
Rout_p   op     out_p 150
Rout_n   on     out_n 150
Cout_p   out_p  vss  15f
Cout_n   out_n  vss  15f
Bsupply  vcc    vss  I = v(gate)*3m*v(vcc,vss)/2.5
.ends ctle

.subckt lim_buf in_p in_n out_p out_n qbias vcc vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

* input pole
Bpre     pre    vss  V = v(in_p,in_n)
Rpre     pre    x    1k
Cpre     x      vss  8f                      $ with the output pole, 12 GHz

* limiting pair
Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bout_p   op     vcc  V = -0.15*v(gate)*(1-tanh(18.74*v(x)))
Bout_n   on     vcc  V = -0.15*v(gate)*(1+tanh(18.74*v(x)))
Rout_p   op     out_p 150                    $ 15 dB small-signal gain
Rout_n   on     out_n 150
Cout_p   out_p  vss  15f
Cout_n   out_n  vss  15f
Bsupply  vcc    vss  I = v(gate)*4m*v(vcc,vss)/2.5
.ends lim_buf

* sd follows |in| held on 1 ns: above 29 mV it asserts, and once asserted
* it stays up down to 21 mV, the levels of about 58 and 42 mVppd.
.subckt sig_det in_p in_n sd qbias vcc vdd vss
Cin_p    in_p   vss  13f
Cin_n    in_n   vss  13f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Brect    rect   vss  V = abs(v(in_p,in_n))
Rhold    rect   held 1k
Chold    held   vss  1p
Bcmp     c      vss  V = v(vdd,vss)*v(gate)*0.5*(1+tanh((v(held)-0.029+0.008*v(sd,vss)/v(vdd,vss))/0.001))
Rout     c      sd   1k
Cout     sd     vss  5f
Bsupply  vcc    vss  I = v(gate)*1.5m*v(vcc,vss)/2.5
Rvdd     vdd    vss  6k                      $ 0.2 mA in the CMOS comparator
.ends sig_det

.subckt bias en nbias qbias vcc vdd vss
Cen      en     vss  2f
Vnbias   nb     vss  0.65
Rnbias   nb     nbias 10
Vqbias   qb     vss  1.1
Rqbias   qb     qbias 10
Rsupply  vcc    vss  1.39k                   $ 1.8 mA reference branches
Rvdd     vdd    vss  1e12
.ends bias

* ------------------------------------------------------------------------
* Detector core
* ------------------------------------------------------------------------
* Tracks while ck_p is above ck_n, and holds regeneratively from its own
* outputs otherwise.
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n nbias vcc vss units=4
Cd_p     d_p    vss  20f
Cd_n     d_n    vss  20f
Cck_p    ck_p   vss  20f
Cck_n    ck_n   vss  20f

Bgate    gate   vss  V = 0.5*(1+tanh((v(nbias,vss)-0.4)/0.05))
Bswitch  sw     vss  V = 0.5*(1+tanh(v(ck_p,ck_n)/0.04))
Rselect  sw     sel  1k
Cselect  sel    vss  4f                      $ clock pair switching time
Bstate   state  vss  V = v(sel)*tanh(v(d_p,d_n)/0.04) + (1-v(sel))*tanh(v(q_p,q_n)/0.05)

Bout_p   op     vcc  V = -0.15*v(gate)*(1-v(state))
Bout_n   on     vcc  V = -0.15*v(gate)*(1+v(state))
Rout_p   op     q_p  150
Rout_n   on     q_n  150
Cout_p   q_p    vss  25f                     $ sets clock-to-Q near 10 ps
Cout_n   q_n    vss  25f
Bsupply  vcc    vss  I = v(gate)*2.3m*v(vcc,vss)/2.5
.ends cml_latch

.subckt cml_shift in_p in_n out_p out_n qbias vcc vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

Bout_p   op     vss  V = v(in_p,vss)-0.9     $ one VBE down
Bout_n   on     vss  V = v(in_n,vss)-0.9
Rout_p   op     out_p 50                     $ follower output
Rout_n   on     out_n 50
Cout_p   out_p  vss  15f
Cout_n   out_n  vss  15f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bsupply  vcc    vss  I = v(gate)*2m*v(vcc,vss)/2.5
.ends cml_shift

.subckt sxor a_p a_n b_p b_n y_p y_n nbias qbias vcc vss
Ca_p     a_p    vss  20f
Ca_n     a_n    vss  20f
Cb_p     b_p    vss  20f
Cb_n     b_n    vss  20f

Bgate    gate   vss  V = 0.25*(1+tanh((v(nbias,vss)-0.4)/0.05))*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bstate   state  vss  V = -tanh(v(a_p,a_n)/0.05)*tanh(v(b_p,b_n)/0.05)

Bout_p   op     vcc  V = -0.15*v(gate)*(1-v(state))
Bout_n   on     vcc  V = -0.15*v(gate)*(1+v(state))
Rout_p   op     y_p  150                     $ y_p high when a and b differ
Rout_n   on     y_n  150
Cout_p   y_p    vss  15f
Cout_n   y_n    vss  15f
Bsupply  vcc    vss  I = v(gate)*6.4m*v(vcc,vss)/2.5
.ends sxor

* Same switching function and output as cml_latch, with the input in the
* place of the clock, so its delay equals the latch's clock-to-Q.
.subckt delay_rep in_p in_n out_p out_n nbias qbias vcc vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

Bgate    gate   vss  V = 0.25*(1+tanh((v(nbias,vss)-0.4)/0.05))*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bswitch  sw     vss  V = 0.5*(1+tanh(v(in_p,in_n)/0.04))
Rselect  sw     sel  1k
Cselect  sel    vss  4f
Bstate   state  vss  V = 2*v(sel)-1

Bout_p   op     vcc  V = -0.15*v(gate)*(1-v(state))
Bout_n   on     vcc  V = -0.15*v(gate)*(1+v(state))
Rout_p   op     out_p 150
Rout_n   on     out_n 150
Cout_p   out_p  vss  25f                     $ as the latch output
Cout_n   out_n  vss  25f
Bsupply  vcc    vss  I = v(gate)*4.6m*v(vcc,vss)/2.5
.ends delay_rep

.subckt q_buf in_p in_n out_p out_n qbias vcc vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bout_p   op     vcc  V = -0.15*v(gate)*(1-tanh(v(in_p,in_n)/0.1))
Bout_n   on     vcc  V = -0.15*v(gate)*(1+tanh(v(in_p,in_n)/0.1))
Rout_p   op     out_p 150
Rout_n   on     out_n 150
Cout_p   out_p  vss  15f
Cout_n   out_n  vss  15f
Bsupply  vcc    vss  I = v(gate)*2m*v(vcc,vss)/2.5
.ends q_buf

* Both outputs sit on the lower level, one VBE below the data level.
.subckt clk_buf in_p in_n ck_p ck_n ckd_p ckd_n qbias vcc vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bstate   state  vss  V = tanh(v(in_p,in_n)/0.1)

Bck_p    cp     vcc  V = -0.9-0.15*v(gate)*(1-v(state))
Bck_n    cn     vcc  V = -0.9-0.15*v(gate)*(1+v(state))
Rck_p    cp     ck_p 150
Rck_n    cn     ck_n 150
Cck_p    ck_p   vss  15f
Cck_n    ck_n   vss  15f

Bckd_p   dp     vcc  V = -0.9-0.15*v(gate)*(1-v(state))
Bckd_n   dn     vcc  V = -0.9-0.15*v(gate)*(1+v(state))
Rckd_p   dp     ckd_p 150
Rckd_n   dn     ckd_n 150
Cckd_p   ckd_p  vss  15f
Cckd_n   ckd_n  vss  15f
Bsupply  vcc    vss  I = v(gate)*9m*v(vcc,vss)/2.5
.ends clk_buf

* ------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------
* Gm of 125 uS on (prop - ref) while pd_en is high, about 6 uA/rad with
* 600 mVppd XOR outputs at a transition density of 0.5, and 10 uA pumps.
* Sourcing fades above vdd - 0.1 V and sinking below 0.1 V, so ctrl stays
* inside the tuning input's range.
.subckt vtoi prop_p prop_n ref_p ref_n pd_en acq_up acq_dn ctrl qbias vcc vdd vss
Cprop_p  prop_p vss  20f
Cprop_n  prop_n vss  20f
Cref_p   ref_p  vss  20f
Cref_n   ref_n  vss  20f
Cen      pd_en  vss  2f
Cup      acq_up vss  2f
Cdn      acq_dn vss  2f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Btop     top    vss  V = 0.5*(1+tanh((v(vdd,vss)-0.1-v(ctrl,vss))/0.03))
Bbottom  bottom vss  V = 0.5*(1+tanh((v(ctrl,vss)-0.1)/0.03))
Bdrive   drive  vss  V = v(gate)*0.5*(1+tanh((v(pd_en,vss)-0.5*v(vdd,vss))/0.03))
+                      * (v(prop_p,prop_n)-v(ref_p,ref_n))
Bup      up     vss  V = v(gate)*0.5*(1+tanh((v(acq_up,vss)-0.5*v(vdd,vss))/0.03))
Bdown    down   vss  V = v(gate)*0.5*(1+tanh((v(acq_dn,vss)-0.5*v(vdd,vss))/0.03))

Bgm      vss    ctrl I = 125u*v(drive)*(0.5*(1+tanh(v(drive)/1m))*v(top)
+                        + 0.5*(1-tanh(v(drive)/1m))*v(bottom))
Bpump    vss    ctrl I = 10u*(v(up)*v(top) - v(down)*v(bottom))
Cout     ctrl   vss  10f
Bsupply  vcc    vss  I = v(gate)*3m*v(vcc,vss)/2.5
.ends vtoi

.subckt loop_filter ctrl vss
Rzero    ctrl   mid  3.3k
Cmain    mid    vss  20p
Cshunt   ctrl   vss  0.3p
.ends loop_filter

* ------------------------------------------------------------------------
* CMOS side
* ------------------------------------------------------------------------
.subckt cml2cmos in_p in_n out qbias vcc vdd vss
Cin_p    in_p   vss  20f
Cin_n    in_n   vss  20f

Bgate    gate   vss  V = 0.5*(1+tanh((v(qbias,vss)-0.8)/0.05))
Bpre     pre    vss  V = v(gate)*v(in_p,in_n)
Rpre     pre    x    1k
Cpre     x      vss  5f                      $ level shift and gain stage

* output inverter, 1 kohm each way, 20 ps edges
Bhigh    high   vss  V = 0.5*(1+tanh(v(x)/0.05))
Bpull_up vdd    out  I = v(high)*v(vdd,out)/1k
Bpull_dn out    vss  I = (1-v(high))*v(out,vss)/1k
Cout     out    vss  4f
Bsupply  vcc    vss  I = v(gate)*1.5m*v(vcc,vss)/2.5
Rvdd     vdd    vss  2.67k                   $ 0.45 mA in the differential stage
.ends cml2cmos

* Master follows d while ck is low, slave follows the master while ck is
* high. The slave holds from its own output.
.subckt tspc_dff d ck q vdd vss
Cd       d      vss  3f
Cck      ck     vss  3f

Bclock   clk    vss  V = 0.5*(1+tanh((v(ck,vss)-0.5*v(vdd,vss))/0.05))
Bmaster  vss    m    I = ((1-v(clk))*v(vdd,vss)*0.5*(1+tanh((v(d,vss)-0.5*v(vdd,vss))/0.06))
+                        + v(clk)*v(vdd,vss)*0.5*(1+tanh((v(m,vss)-0.5*v(vdd,vss))/0.06))
+                        - v(m,vss))/1k
Cmaster  m      vss  8f

Bslave   high   vss  V = v(clk)*0.5*(1+tanh((v(m,vss)-0.5*v(vdd,vss))/0.06))
+                      + (1-v(clk))*0.5*(1+tanh((v(q,vss)-0.5*v(vdd,vss))/0.06))
Bpull_up vdd    q    I = v(high)*v(vdd,q)/2k
Bpull_dn q      vss  I = (1-v(high))*v(q,vss)/2k
Cout     q      vss  5f
Rsupply  vdd    vss  12k                     $ 0.1 mA average
.ends tspc_dff
