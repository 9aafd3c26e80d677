rx_noise: receiver DSB noise figure at 500 MHz IF, a cascade estimate from .noise
.include ../spice/howler_controls.sp
.include pins.sp

* The conversion gain G comes from a transient with the LO running. The quad bases are then held
* about 0.5 V apart through the LO buffer's base feed (rholdp, rholdn), so that .noise sees one
* device of each pair on. F_dsb = F_lna + S_if / (2 k T0 50 G^2), where F_lna is the input-referred
* noise at 61 GHz and S_if the IF output noise at 500 MHz. ngspice has no periodic noise analysis,
* so this counts the IF path's noise unchopped and is an estimate.

.param rf_hz=61e9 lo_hz=60.5e9 if_hz=500e6 rf_open=2m lo_open=0.8944

* controls and bias
xcontrols vddd vcc 0 bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls
xbias vcc 0 iref_pin en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc bias

* RF source, noiseless 50 ohm
vrf rf_src 0 dc 0 ac 1 sin(0 {rf_open} {rf_hz})
rrf rf_src rfin 50 noisy=0
xlna vcc 0 rfin lna_out ib1 ib2 hrail vcasc lna
xbalun lna_out vcc emp emn cta ctb balun
* balun secondary route, estimate
cwep emp 0 4f
cwen emn 0 4f

* LO source, 100 ohm differential
vlop lop_src 0 sin(0 {lo_open/2} {lo_hz})
vlon lon_src 0 sin(0 {-lo_open/2} {lo_hz})
rlop lop_src lop 50
rlon lon_src lon 50
xlo vcc 0 lop lon lobp lobn iblo iterm qmid lo_buffer
* open during the transient
rholdp vcc lobp 1e12
rholdn lobn 0 1e12

xcore vcc 0 emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

bif_cos if_cos 0 v=(v(ifp)-v(ifn))*cos(6.283185307*if_hz*time)
bif_sin if_sin 0 v=(v(ifp)-v(ifn))*sin(6.283185307*if_hz*time)
rif_cos if_cos 0 1meg
rif_sin if_sin 0 1meg


.control
* conversion gain, IF amplitude over the 1 mV matched input
tran 0.5p 5n 0 0.5p
meas tran if_cos_int integ v(if_cos) from=3n to=5n
meas tran if_sin_int integ v(if_sin) from=3n to=5n
let value = 2 * sqrt(if_cos_int^2 + if_sin_int^2) / 2e-9 / 1e-3
set gain = $&value

* LO held at a peak for .noise, from a fresh operating point
reset
alter rholdp = 2k
alter rholdn = 2.4k
noise v(xcore.quadp,xcore.quadn) vrf lin 1 61g 61g
let value = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
set f_lna = $&value
noise v(ifp,ifn) vrf lin 1 500meg 500meg
let value = onoise_spectrum^2
set s_if = $&value

let f_dsb = $f_lna + $s_if / (2 * 1.380649e-23 * 290 * 50 * $gain^2)
let cg_db = 20 * log10($gain)
let lna_nf_db = 10 * log10($f_lna)
let dsb_nf_db = 10 * log10(f_dsb)
echo "DSB noise figure, a cascade estimate from .noise, the core as extracted, the other blocks as schematics"
print cg_db lna_nf_db dsb_nf_db
.endc
.end
