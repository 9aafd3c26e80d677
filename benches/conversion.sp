* howler-rx conversion gain and power, 61 GHz RF at -50 dBm, 60.5 GHz LO at 0 dBm
.include ../spice/howler_rx.sp
.include ../spice/howler_controls.sp
.include pins.sp

.param rf_hz=61e9 if_hz=500e6
* -50 dBm available from 50 ohm is 2 mV open circuit, 1 mV on a matched input
.param rf_open=2m
* 0 dBm available from 100 ohm differential
.param lo_open=0.8944

* RF source, 50 ohm
vrf rf_src 0 sin(0 {rf_open} {rf_hz})
rrf rf_src rfin 50

* LO source, 100 ohm differential, 500 MHz below the RF at any rf_hz
vlop lop_src 0 sin(0 {lo_open/2} {rf_hz-if_hz})
vlon lon_src 0 sin(0 {-lo_open/2} {rf_hz-if_hz})
rlop lop_src lop 50
rlon lon_src lon 50

* IF load, 2 pF and 10 kohm a side
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

xrx vcc vddd 0 rfin lop lon iref_pin ifp ifn bias_en code5 code4 code3 code2 code1 code0 howler_rx

* IF tone by a Fourier integral over one IF period after settling
bif_cos if_cos 0 v=(v(ifp)-v(ifn))*cos(6.283185307*if_hz*time)
bif_sin if_sin 0 v=(v(ifp)-v(ifn))*sin(6.283185307*if_hz*time)
rif_cos if_cos 0 1meg
rif_sin if_sin 0 1meg

.save v(ifp) v(ifn) v(if_cos) v(if_sin) v(vcc) v(vddd) i(vcc) i(vddd)
* The operating point at 2.625 V and 125 C (fast corner) fails a plain Newton start in the HBT model.
* 1e12 ohm from every node and 1e-10 S across every junction let it converge, 0.1 nA a volt at most.
.options rshunt=1e12 gmin=1e-10
* KLU is about 1.5 times faster here than the default solver, with the same result
.options klu
.tran 0.5p 5n 0 0.5p

.control
run
meas tran if_cos_int integ v(if_cos) from=3n to=5n
meas tran if_sin_int integ v(if_sin) from=3n to=5n
meas tran icc avg i(vcc) from=3n to=5n
meas tran iddd avg i(vddd) from=3n to=5n
let if_amplitude = 2 * sqrt(if_cos_int^2 + if_sin_int^2) / 2e-9
let cg_db = 20 * log10(if_amplitude / 1e-3)
let power_mw = -1e3 * (icc * v(vcc)[0] + iddd * v(vddd)[0])
echo "conversion gain from a transient, the core as extracted, the other blocks as schematics"
wrdata if_output.txt v(ifp) v(ifn)
print cg_db power_mw
.endc
.end
