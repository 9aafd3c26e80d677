lna_sp: LNA input match with the mixer as load, and stability of LNA and balun as a two-port
.include ../spice/howler_controls.sp
.include pins.sp

* The quad bases are held about 0.5 V apart by DC through the LO buffer's base feed (rholdp,
* rholdn), so one device of each pair conducts. In the two-port copy the bias block's own tails
* sit on the centre taps, and port 3 gets its DC through a bias tee.

* controls and bias
Xcontrols vddd vcc 0 bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls

* loaded receiver, port 1
Xbias vcc 0 iref_pin en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc bias
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Xlna vcc 0 rfin out ib1 ib2 hrail vcasc lna
Xbalun out vcc s1 s2 cta ctb balun
Vemp s1 emp 0
Vemn s2 emn 0
* balun secondary route, estimate
Cwep emp 0 4f
Cwen emn 0 4f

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

* two-port copy, ports 2 and 3
* Its own bias block feeds the LNA, and its tails sink from the centre taps as in the receiver.
Ireft vcc ireft 100u
Rireft vcc ireft 1meg
Creft ireft 0 1p
Xbiast vcc 0 ireft en enb ctat ctbt ib1t ib2t iblot itermt ibift ibdact hrailt vcasct bias
V2 rfint 0 dc 0 ac 1 portnum 2 z0 50
Xlnat vcc 0 rfint outt ib1t ib2t hrailt vcasct lna
Xbalunt outt vcc s1t s2t ctat ctbt balun
V3 s1t s2t dc 0 ac 1 portnum 3 z0 50

* bias tee of port 3
* The quad emitters normally carry the tails' 4 mA near 0.5 V. 1 mH is over 6 Mohm at 1 GHz,
* so the port and the tails see each other alone above the sweep's first point.
Vfeed feed 0 0.5
Lfeedp feed s1t 1m
Lfeedn feed s2t 1m

.control
set num_threads=1

* quad base split, which must keep one device of each pair on
op
let lo_split_v = v(lobp) - v(lobn)
let ct_v = v(ctat)
print lo_split_v ct_v

* S11, 59 to 63 GHz are points 58 to 62
sp lin 150 1g 150g
let s11db = db(s_1_1)
let s11_band = s11db[58,62]
let s11_max_db = vecmax(s11_band)
print s11_max_db
wrdata s11.txt s11db

* Edwards-Sinsky mu of the two-port
* 100 MHz steps, so that a narrow dip is not stepped over, such as one from the secondary
* halves with the centre-tap MIM near 9.5 GHz.
sp lin 1491 1g 150g
let delta = s_2_2*s_3_3 - s_2_3*s_3_2
let mu = (1 - abs(s_2_2)^2)/(abs(s_3_3 - delta*conj(s_2_2)) + abs(s_2_3*s_3_2))
let mu_min = vecmin(mu)
let mu_at_ghz = vecmax((mu le mu_min) * real(frequency)) / 1e9
print mu_min mu_at_ghz
wrdata mu.txt mu

* RF current per emitter lead at 61 GHz for -50 dBm available (2 mV EMF behind 50 ohm)
ac lin 1 61g 61g
let iemp_ua = abs(i(vemp))*2e-3*1e6
let iemn_ua = abs(i(vemn))*2e-3*1e6
print iemp_ua iemn_ua
.endc
.end
