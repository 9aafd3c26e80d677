* howler-rx system: the whole macro with its control logic, enabled and trimmed through its pins
.include ../spice/howler_rx.sp
.include ../spice/howler_controls.sp

.param vddd=1.2
.param rf_hz=61e9 lo_hz=60.5e9 if_hz=500e6
.param rf_open=2m lo_open=0.8944
* LO and RF start once ready has had time to rise
.param rf_start=5.6u

* supplies, and the reference with 1 Mohm output resistance
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref_pin 100u
riref vcc iref_pin 1meg
cref iref_pin 0 1p

* pins of the control logic: reset and enable through 100 ohm, code 32 on trim. The 50 MHz clock is made
* inside the co-simulated Verilog, because d_cosim counts an analog clock edge twice whenever ngspice
* rejects a time step across it.
vrst rst_src 0 pwl(0 0 100n 0 102n {vddd})
rrst rst_src rst_n 100
ven en_src 0 pwl(0 0 200n 0 202n {vddd})
ren en_src en 100
vtrim5 trim5 0 {vddd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* control logic in co-simulation
abridge_in [rst_n en trim5 trim4 trim3 trim2 trim1 trim0] [drst den dt5 dt4 dt3 dt2 dt1 dt0] to_logic
.model to_logic adc_bridge(in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=50p fall_delay=50p)
actrl [drst den dt5 dt4 dt3 dt2 dt1 dt0] [dc5 dc4 dc3 dc2 dc1 dc0 dbias dready] howler_ctrl
.model howler_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/howler_ctrl_cosim.vvp"]
abridge_out [dc5 dc4 dc3 dc2 dc1 dc0 dbias dready] [lc5 lc4 lc3 lc2 lc1 lc0 lbias ready] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=200p t_fall=200p)

* logic outputs reach the macro through their drivers' 200 ohm
rc5 lc5 code5 200
rc4 lc4 code4 200
rc3 lc3 code3 200
rc2 lc2 code2 200
rc1 lc1 code1 200
rc0 lc0 code0 200
rbias lbias bias_en 200
cready ready 0 20f

* RF and LO from their sources' impedance, delayed until after ready
vrf rf_src 0 sin(0 {rf_open} {rf_hz} {rf_start})
rrf rf_src rfin 50
vlop lop_src 0 sin(0 {lo_open/2} {lo_hz} {rf_start})
vlon lon_src 0 sin(0 {-lo_open/2} {lo_hz} {rf_start})
rlop lop_src lop 50
rlon lon_src lon 50

* IF load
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

.save v(ifp) v(ifn) v(if_cos) v(if_sin) v(ready) v(bias_en) v(code5) v(code4)
* a coarse step for the start-up; the truncation-error control takes the RF step once the sources start
* As for the conversion and start-up benches: the operating point at the fast corner and the
* enable edge.
.options rshunt=1e12 gmin=1e-10 reltol=1e-4
.options klu
.tran 100p 5.605u

.control
run
meas tran ready_us when v(ready)=0.6 rise=1
meas tran code5_v find v(code5) at=5.5u
meas tran code4_v find v(code4) at=5.5u
meas tran if_cos_int integ v(if_cos) from=5.603u to=5.605u
meas tran if_sin_int integ v(if_sin) from=5.603u to=5.605u
let if_amplitude = 2 * sqrt(if_cos_int^2 + if_sin_int^2) / 2e-9
let cg_db = 20 * log10(if_amplitude / 1e-3)
let ready_us = ready_us * 1e6
if ready_us > 5.6
  echo error: ready rose after the RF started
end
echo "conversion gain of the whole macro with its logic, from a transient, the core as extracted, the other blocks as schematics"
print ready_us code5_v code4_v cg_db
.endc
.end
