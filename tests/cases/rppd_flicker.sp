rppd_flicker: body 1/f noise of one rppd with its DC current in each direction
* The mixer load geometry at its 4 mA. A third copy without DC gives the thermal floor,
* so the 1/f term is the total less that floor, signed so that a subtracted term reads negative.
Vsup sup 0 dc 2.5
Xfwd sup nf 0 rppd w=76.2u l=52.6u
Ifwd nf 0 dc 4m ac 1
Xrev nr sup 0 rppd w=76.2u l=52.6u
Irev nr 0 dc 4m ac 1
Xnone sup n0 0 rppd w=76.2u l=52.6u
Inone n0 0 dc 0 ac 1

.control
set num_threads=1
op
let rfwd = (v(sup) - v(nf)) / 4m
let rrev = (v(sup) - v(nr)) / 4m
set rfwd = $&rfwd
set rrev = $&rrev

* totals at 1 kHz
noise v(nf) Ifwd dec 1 1k 1k
let total = onoise_spectrum
set total_fwd = $&total
noise v(nr) Irev dec 1 1k 1k
let total = onoise_spectrum
set total_rev = $&total
noise v(n0) Inone dec 1 1k 1k
let total = onoise_spectrum
set thermal = $&total

* 1/f terms in nV/rtHz
let rfwd = $rfwd
let rrev = $rrev
let thermal_nv = 1e9 * $thermal
let sq_fwd = $total_fwd^2 - $thermal^2
let sq_rev = $total_rev^2 - $thermal^2
let flicker_fwd_nv = 1e9 * sq_fwd / sqrt(abs(sq_fwd))
let flicker_rev_nv = 1e9 * sq_rev / sqrt(abs(sq_rev))
let fwd_positive = 0
let rev_positive = 0
if flicker_fwd_nv > 0
  let fwd_positive = 1
end
if flicker_rev_nv > 0
  let rev_positive = 1
end
print rfwd rrev thermal_nv flicker_fwd_nv flicker_rev_nv fwd_positive rev_positive
if fwd_positive
  echo DC into pin 1 gives positive 1/f noise
else
  echo DC into pin 1 gives negative 1/f noise
end
if rev_positive
  echo DC into pin 2 gives positive 1/f noise
else
  echo DC into pin 2 gives negative 1/f noise
end
.endc
.end
