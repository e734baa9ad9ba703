* ------------------------------------------------------------------------
* deser_inv.spice : behavioural twin of the deserialiser inverter
* ------------------------------------------------------------------------
* m counts unit inverters, as in deser_1to8.
.subckt deser_inv a y vdd vss m=1
Ca       a      vss  {2f*m}
Bswitch  high   vss  V = 0.5*(1-tanh((v(a,vss)-0.5*v(vdd,vss))/0.05))
Bpull_up vdd    y    I = {m}*v(high)*v(vdd,y)/3k
Bpull_dn y      vss  I = {m}*(1-v(high))*v(y,vss)/3k
Cout     y      vss  {2f*m}
.ends deser_inv
