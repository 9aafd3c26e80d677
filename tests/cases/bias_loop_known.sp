two-pole loop of known gain, probed as the bias_loop bench probes a helper
* T = gm1 gm2 Zm / (Yo + Yi), 1000 at DC, poles at 159 kHz and 159 MHz

* helper side of the break
ri r 0 1meg
ci r 0 1p
g1 0 m r 0 1m
r1 m 0 1k
c1 m 0 1p

* loop side of the break
g2 l 0 m 0 11m
ro l 0 100k
co l 0 10p

* probe
vloop r l dc 0 ac 0
iloop 0 l dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
alter vloop acmag=1
ac dec 40 1k 100g
wrdata bias_loop_known_voltage.txt v(r)
alter vloop acmag=0
alter iloop acmag=1
ac dec 40 1k 100g
wrdata bias_loop_known_current.txt i(vloop)
.endc
.end
