lna_noise: LNA noise figure at 61 GHz, loaded by balun and mixer
.include ../spice/howler_controls.sp
.include pins.sp

* The quad bases are held about 0.5 V apart by DC through the LO buffer's base feed (rholdp,
* rholdn), so one device of each pair conducts and the quad collectors carry the RF.

* controls and bias
Xcontrols vddd vcc 0 bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls
Xbias vcc 0 iref_pin en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc bias

* source resistor kept noiseless, so F = 1 + Sin/(4 k T0 50)
Vs src 0 dc 0 ac 1
Rs src rfin 50 noisy=0
Xlna vcc 0 rfin out ib1 ib2 hrail vcasc lna
Xbalun out vcc emp emn cta ctb balun
* balun secondary route, estimate
cwep emp 0 4f
cwen emn 0 4f

* LO pins terminated, no LO
Rlop lop 0 50
Rlon lon 0 50
Xlo vcc 0 lop lon lobp lobn iblo iterm qmid lo_buffer
Rholdp vcc lobp 2k
Rholdn lobn 0 2.4k

* core at mid-scale code 32, IF load
Xcore vcc 0 emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core
Rlp ifp 0 10k
Rln ifn 0 10k
Clp ifp 0 2p
Cln ifn 0 2p

.control
* quad base split, which must keep one device of each pair on
op
let lo_split_v = v(lobp) - v(lobn)
print lo_split_v

noise v(xcore.quadp,xcore.quadn) vs lin 1 61g 61g
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc
.end
