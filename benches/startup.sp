* howler-rx bias start-up: enable step from the disabled trickle, or power-up with the channel disabled, LO off
* Every branch between bias and its block runs through a 0 V source so that its current can be read.

.include ../spice/howler_controls.sp

* supply_ramp above zero selects the power-up case: vcc, vddd and the reference rise from zero
* over that time, vddd delayed by vddd_delay, and en stays low.
.param t_enable=3u vddd=1.2 supply_ramp=0 vddd_delay=0
.param steady={supply_ramp > 0 ? 0 : 1} ramp_time={max(supply_ramp, 1n)}

* supplies and the 100 uA reference, which rises with vcc
vcc vcc 0 pwl(0 {vdd*steady} {ramp_time} {vdd})
vddd vddd 0 pwl(0 {vddd*steady} {ramp_time} {vddd}) td={vddd_delay}
iref vcc iref pwl(0 {100u*steady} {ramp_time} 100u)
riref vcc iref 1meg
cref iref 0 1p

* enable, a 1.2 V edge through the kit buffer and a level shifter, and code 0 on the same path
* At code 0 the trim DAC puts all of its 64 units on one side, so the IF output shows when
* the DAC's gate line has settled. At code 32 its differential current is zero.
venable enable_src 0 pulse(0 {vddd*steady} {t_enable} 100p 100p 1 2)
renable enable_src bias_en 100
rcode5 code5 0 100
rcode4 code4 0 100
rcode3 code3 0 100
rcode2 code2 0 100
rcode1 code1 0 100
rcode0 code0 0 100
xcontrols vddd vcc 0 bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls

* bias and its branch ammeters
xbias vcc 0 iref en enb cta_bias ctb_bias ib1_bias ib2_bias iblo_bias iterm_bias ibif_bias ibdac_bias hrail vcasc bias
vib1 ib1_bias ib1 0
vib2 ib2_bias ib2 0
viblo iblo_bias iblo 0
vibif ibif_bias ibif 0
vibdac ibdac_bias ibdac 0
viterm iterm iterm_bias 0
vcta cta cta_bias 0
vctb ctb ctb_bias 0

* RF front end, input terminated
rrf rfin 0 50
xlna vcc 0 rfin lna_out ib1 ib2 hrail vcasc lna
xbalun lna_out vcc emp emn cta ctb balun
* balun secondary route, estimate
cwep emp 0 4f
cwen emn 0 4f

* LO buffer, LO off behind its 100 ohm source
rlop lop 0 50
rlon lon 0 50
xlo vcc 0 lop lon lobp lobn iblo iterm qmid lo_buffer

* core into the IF load
xcore vcc 0 emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core
rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

* The first 3 us run disabled, so the starting point is a settled transient and not the
* operating point alone. Gear integration, because the trapezoidal rule rings step by step
* on the trim DAC reference at the slow corner and reads as a 2.5 % error.
* The enable edge stops the transient (timestep too small at the bias reference) unless the
* tolerance is tight and every node and junction has a path of 1e12 ohm and 1e-10 S.
.options reltol=1e-4 rshunt=1e12 gmin=1e-10
.options method=gear

.control
set num_threads=1
set filetype=ascii

* Power-up, when vcc starts at 0 V. Every node is written for 1 ms from the moment vcc is up,
* for benches/headroom.py, which covers a vddd that arrives up to a few tenths of a ms later.
* The run starts from zero on every node and skips the operating point.
let vcc_pwl = @vcc[pwl]
if vcc_pwl[1] = 0
  let t_up = vcc_pwl[2]
  let t_stop = t_up + 1m
  tran 1u $&t_stop $&t_up uic
  listing e
  write startup.raw
  quit
end

* enable step, every node for benches/headroom.py, whose figures no row holds here
tran 2n 8u 0 5n
listing e
write startup.raw

* A failed measure keeps its old value, so each starts from 1e30 and is checked.
let failed = 0

* enable instant, from the 1.2 V source
let t_edge = 1e30
meas tran t_edge when v(enable_src)=0.6 rise=1
if t_edge > 1e29
  let failed = 1
end
let t0 = t_edge

* per branch: final current, disabled level, last time outside 1 %
* A branch that moves by less than 1 % of its final current never stepped, and it is
* reported as not settled within the run.
let settle = 0
foreach branch ib1 ib2 iblo ibif ibdac iterm cta ctb
  let {$branch}_on_a = 1e30
  let {$branch}_off_a = 1e30
  meas tran {$branch}_on_a avg i(v$branch) from=7u to=8u
  meas tran {$branch}_off_a avg i(v$branch) from=2.5u to=2.9u
  let final = {$branch}_on_a
  let disabled = {$branch}_off_a
  if abs(final) + abs(disabled) > 1e29
    let failed = 1
    let final = 1
  end
  let outside = (abs(i(v$branch) / final - 1) gt 0.01) * (time gt t0)
  let last = vecmax(outside * time) - t0
  if abs(disabled / final - 1) < 0.01
    let last = 8u - t0
  end
  if last > settle
    let settle = last
  end
end

let branch_settle_us = settle * 1e6
print branch_settle_us

* differential IF output, within 1 % of its final value
* At code 0 it settles 80 to 110 mV from zero over the corners. A final value under 30 mV
* means that the DAC current did not reach the output, and the run fails rather than time a
* 1 % band of a few tenths of a millivolt.
let if_v = v(ifp) - v(ifn)
let ifp_on_v = 1e30
let ifn_on_v = 1e30
let ifp_off_v = 1e30
let ifn_off_v = 1e30
meas tran ifp_on_v avg v(ifp) from=7u to=8u
meas tran ifn_on_v avg v(ifn) from=7u to=8u
meas tran ifp_off_v avg v(ifp) from=2.5u to=2.9u
meas tran ifn_off_v avg v(ifn) from=2.5u to=2.9u
let if_on_v = ifp_on_v - ifn_on_v
let if_off_v = ifp_off_v - ifn_off_v
if abs(ifp_on_v) + abs(ifn_on_v) + abs(ifp_off_v) + abs(ifn_off_v) > 1e29
  let failed = 1
  let if_on_v = 1
end
print if_on_v if_off_v
if abs(if_on_v) < 30m
  echo "startup failed: the IF output settles at $&if_on_v V at code 0, too small to time"
  let failed = 1
end
let outside = (abs(if_v / if_on_v - 1) gt 0.01) * (time gt t0)
let if_settle = vecmax(outside * time) - t0
if abs(if_off_v / if_on_v - 1) < 0.01
  let if_settle = 8u - t0
end
let if_settle_us = if_settle * 1e6
print if_settle_us
if if_settle > settle
  let settle = if_settle
end

meas tran cta_v avg v(cta) from=7u to=8u
meas tran ctb_v avg v(ctb) from=7u to=8u
meas tran cta_off_v avg v(cta) from=2.5u to=2.9u
meas tran ctb_off_v avg v(ctb) from=2.5u to=2.9u
let settle_us = settle * 1e6
if failed > 0
  echo "startup failed: a measure found nothing"
else
  echo "settle_us = $&settle_us"
end
.endc
.end
