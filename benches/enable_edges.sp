* howler-rx enable edges: every HBT through a disable and a re-enable at 2.625 V, LO off, RF terminated
.include ../spice/howler_rx.sp
.include ../spice/howler_controls.sp
.include pins.sp

rrf rfin 0 50

* LO pins terminated through their 100 ohm source, no LO
* A running 60 GHz LO would hold the step near 1 ps through each 1 us edge. The disabled
* state with the LO on is in the headroom bench.
rlop lop 0 50
rlon lon 0 50

* IF load, 2 pF and 10 kohm a side
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

* supply current of the macro alone, without the bench's reference source
vicc vcc vcc_rx 0
xrx vcc_rx vddd 0 rfin lop lon iref_pin ifp ifn bias_en code5 code4 code3 code2 code1 code0 howler_rx

* Gear integration, as in the start-up bench, and every node for benches/headroom.py
* The enable edge stops the transient (timestep too small at the bias reference) unless the
* tolerance is tight and every node and junction has a path of 1e12 ohm and 1e-10 S.
.options reltol=1e-4 rshunt=1e12 gmin=1e-10
.options method=gear
.tran 2n 8u 0 5n

.control
set num_threads=1
set filetype=ascii

* enable falls at 1 us and rises again at 5 us on the 1.2 V pin, 100 ps edges
let logic_v = @vddd[dc]
alter @venable[pulse] = [ $&logic_v 0 1u 100p 100p 4u 20u ]
run
listing e
write enable_edges.raw

* A failed measure keeps its old value, so each starts from 1e30 and is checked.
let en_fall_s = 1e30
let en_rise_s = 1e30
let icc_dis = 1e30
let icc_dis_early = 1e30
let ifp_dis = 1e30
let ifn_dis = 1e30
let icc_before = 1e30
let icc_after = 1e30
meas tran en_fall_s when v(bias_en)=0.6 fall=1
meas tran en_rise_s when v(bias_en)=0.6 rise=1

* enabled supply current before the disable and after the re-enable
meas tran icc_before avg i(vicc) from=0.5u to=1u
meas tran icc_after avg i(vicc) from=7.5u to=8u

* disabled window, the last microsecond before the rising edge
* The mean half a microsecond earlier shows that the current has settled.
meas tran icc_dis avg i(vicc) from=4u to=5u
meas tran icc_dis_early avg i(vicc) from=3u to=3.5u
meas tran ifp_dis avg v(ifp) from=4u to=5u
meas tran ifn_dis avg v(ifn) from=4u to=5u
let found = en_fall_s + en_rise_s + abs(icc_dis) + abs(icc_dis_early) + abs(ifp_dis) + abs(ifn_dis) + abs(icc_before) + abs(icc_after)
if found > 1e29
  echo "enable_edges failed: a measure found nothing"
else
  let idis_ua = icc_dis * 1e6
  let idis_early_ua = icc_dis_early * 1e6
  let ion_before_ma = icc_before * 1e3
  let ion_after_ma = icc_after * 1e3
  print idis_early_ua ion_before_ma ion_after_ma
  echo "idis_ua = $&idis_ua"
  echo "ifp_off_v = $&ifp_dis"
  echo "ifn_off_v = $&ifn_dis"
end
.endc
.end
