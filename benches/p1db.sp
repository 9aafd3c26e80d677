* howler-rx input 1 dB compression, 61 GHz RF swept from -50 to -15 dBm, 60.5 GHz LO at 0 dBm
.include ../spice/howler_rx.sp
.include ../spice/howler_controls.sp
.include pins.sp

.param rf_hz=61e9 lo_hz=60.5e9 if_hz=500e6
* -50 dBm available from 50 ohm is 2 mV open circuit, 1 mV on a matched input
.param rf_open=2m
* 0 dBm available from 100 ohm differential
.param lo_open=0.8944

* RF source, 50 ohm
vrf rf_src 0 sin(0 {rf_open} {rf_hz})
rrf rf_src rfin 50

* LO source, 100 ohm differential
vlop lop_src 0 sin(0 {lo_open/2} {lo_hz})
vlon lon_src 0 sin(0 {-lo_open/2} {lo_hz})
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

.save v(if_cos) v(if_sin)
* With 2 ps steps the gain at -50 dBm reads 0.4 dB low unless the tolerance is tight.
.options reltol=1e-4
.options klu
* At -50 dBm 2 ps steps agree with the conversion bench's 0.5 ps within 0.03 dB. The IF tone
* has settled after 2 ns, and at -17 dBm the gain over the following IF period is only 0.014 dB
* higher.
.tran 2p 4n 0 2p

.control
set num_threads=1

* open-circuit RF amplitude for each input power, 2 mV at -50 dBm
* Each point starts from a fresh operating point: one started from the end of the last transient
* does not converge. The points are placed around the knee, which lies near -17 dBm; the 1 dB
* point falls between -17 and -15 dBm, and -19 dBm guards it should the knee move down.
foreach power -50 -19 -17 -15
  reset
  let amplitude = 2e-3 * 10^(($power + 50) / 20)
  alter @vrf[sin] = [ 0 $&amplitude 61e9 ]
  run

  * A failed measure keeps its old value, so each starts from 1e30 and is checked.
  let if_cos_int = 1e30
  let if_sin_int = 1e30
  meas tran if_cos_int integ v(if_cos) from=2n to=4n
  meas tran if_sin_int integ v(if_sin) from=2n to=4n
  if abs(if_cos_int) + abs(if_sin_int) > 1e29
    echo point $power failed
  else
    let gain = 20 * log10(2 * sqrt(if_cos_int^2 + if_sin_int^2) / 2e-9 / (amplitude / 2))
    echo point $power $&gain
    if $power = -50
      echo "cg_db = $&gain"
    end
  end
  destroy all
end
echo "compression from transients, the core as extracted, the other blocks as schematics"
.endc
.end
