* howler_rx: the receive channel macro
.subckt howler_rx vcc vddd vss rfin lop lon iref ifp ifn bias_en code5 code4 code3 code2 code1 code0

xcontrols vddd vcc vss bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls
xbias vcc vss iref en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc bias

* RF front end
xlna vcc vss rfin lna_out ib1 ib2 hrail vcasc lna
xbalun lna_out vcc emp emn cta ctb balun
* balun secondary route to the core, estimate
cwep emp vss 4f
cwen emn vss 4f

* LO buffer and core
xlo vcc vss lop lon lobp lobn iblo iterm qmid lo_buffer
xcore vcc vss emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core
.ends howler_rx

