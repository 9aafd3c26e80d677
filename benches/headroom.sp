* howler-rx headroom: every HBT over the LO cycle with full LO swing, RF terminated
.include ../spice/howler_rx.sp
.include ../spice/howler_controls.sp
.include pins.sp

.param lo_hz=60.5e9 lo_open=0.8944

rrf rfin 0 50

vlop lop_src 0 sin(0 {lo_open/2} {lo_hz})
vlon lon_src 0 sin(0 {-lo_open/2} {lo_hz})
rlop lop_src lop 50
rlon lon_src lon 50

rlp ifp 0 10k
rln ifn 0 10k
clp ifp 0 2p
cln ifn 0 2p

xrx vcc vddd 0 rfin lop lon iref_pin ifp ifn bias_en code5 code4 code3 code2 code1 code0 howler_rx

* The operating point at 2.625 V and 125 C (fast corner) fails a plain Newton start in the HBT model.
* 1e12 ohm from every node and 1e-10 S across every junction let it converge, 0.1 nA a volt at most.
.options rshunt=1e12 gmin=1e-10
* every node over the last 30 LO cycles, for benches/headroom.py
.options klu
.tran 0.5p 2n 1.5n 0.5p

.control
set filetype=ascii
run
listing e
write headroom.raw
.endc
.end
