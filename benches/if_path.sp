if_path: IF noise at 1 kHz and IF bandwidth of the core, LO held at its positive peak
.include ../spice/howler_controls.sp
.param lo_peak=0.2 code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
vsupply vcc 0 dc {vdd}
* reference source with 1 Mohm output resistance
iref vcc iref 100u
riref vcc iref 1meg

* enable and trim code on the 1.2 V pins, through the kit buffers and level shifters
.param vddd=1.2
vddd vddd 0 {vddd}
venable enable_src 0 {vddd}
renable enable_src bias_en 100
vcode5 code5_src 0 {code5*vddd}
vcode4 code4_src 0 {code4*vddd}
vcode3 code3_src 0 {code3*vddd}
vcode2 code2_src 0 {code2*vddd}
vcode1 code1_src 0 {code1*vddd}
vcode0 code0_src 0 {code0*vddd}
rcode5 code5_src code5 100
rcode4 code4_src code4 100
rcode3 code3_src code3 100
rcode2 code2_src code2 100
rcode1 code1_src code1 100
rcode0 code0_src code0 100
xcontrols vddd vcc 0 bias_en code5 code4 code3 code2 code1 code0 en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_controls
xbias vcc 0 iref en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc bias

* RF front end, input terminated
rrf rfin 0 50
xlna vcc 0 rfin lna_out ib1 ib2 hrail vcasc lna
xbalun lna_out vcc emp emn cta ctb balun
* balun secondary route, estimate
cwep emp 0 4f
cwen emn 0 4f

* LO buffer behind its 100 ohm source, held at the positive LO peak
* The peak is a floating DC source across the quad bases, so its current runs through
* the buffer's own bias resistors and the base common mode stays the buffer's.
rlop lop 0 50
rlon lon 0 50
xlo vcc 0 lop lon lobp lobn iblo iterm qmid lo_buffer
vpeak lobp lobn dc {2*lo_peak}

* IF test current into the quad emitters
iin emp emn dc 0 ac 1m

xcore vcc 0 emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core

* next stage
clp ifp 0 2p
cln ifn 0 2p
rlp ifp 0 10k
rln ifn 0 10k

* The operating point at 2.625 V and 125 C (fast corner) fails a plain Newton start in the HBT model.
* 1e12 ohm from every node and 1e-10 S across every junction let it converge, 0.1 nA a volt at most.
.options rshunt=1e12 gmin=1e-10
.control
set num_threads=1

* DC levels at code 32
op
let quad_dc = (v(xcore.quadp) + v(xcore.quadn)) / 2
let ifcm = (v(ifp) + v(ifn)) / 2
let tail_dc = (v(emp) + v(emn)) / 2
let lo_diff = v(lobp) - v(lobn)
let out = 1000 * (v(ifp) - v(ifn))
set quad_dc = $&quad_dc
set ifcm = $&ifcm
set tail_dc = $&tail_dc
set lo_diff = $&lo_diff
set out32 = $&out

* bandwidth of the whole path and of the quad collectors
ac dec 40 1k 20g
let zmag = mag(v(ifp) - v(ifn))
let qmag = mag(v(xcore.quadp) - v(xcore.quadn))
let ztarget = 0.7071 * zmag[0]
let qtarget = 0.7071 * qmag[0]
set ztarget = $&ztarget
set qtarget = $&qtarget
let bw_hz = 0
let quad_hz = 0
meas ac bw_hz when zmag=$ztarget fall=1
meas ac quad_hz when qmag=$qtarget fall=1
if bw_hz = 0
  echo error: no -3 dB point of the IF path below 20 GHz
end
if quad_hz = 0
  echo error: no -3 dB point at the quad collectors below 20 GHz
end
let bw = bw_hz / 1e9
let qbw = quad_hz / 1e9
set bw_ghz = $&bw
set quad_bw = $&qbw

* IF amplifier gain and output noise at 1 kHz, code 32
ac lin 1 1k 1k
let gif = mag((v(ifp) - v(ifn)) / (v(xcore.quadp) - v(xcore.quadn)))
set gif32 = $&gif
noise v(ifp,ifn) iin dec 1 1k 1k
let en = 1e9 * onoise_spectrum / $gif32
set en32 = $&en

* output noise from 1 Hz to 1 MHz at code 32, for the datasheet's curve
noise v(ifp,ifn) iin dec 10 1 1meg
* the spectrum is in the plot before the integrated noise
setplot previous
wrdata if_noise.txt onoise_spectrum

* code 0
alterparam code5=0
reset
op
let out = 1000 * (v(ifp) - v(ifn))
set out0 = $&out
ac lin 1 1k 1k
let gif = mag((v(ifp) - v(ifn)) / (v(xcore.quadp) - v(xcore.quadn)))
set gif0 = $&gif
noise v(ifp,ifn) iin dec 1 1k 1k
let en = 1e9 * onoise_spectrum / $gif0
set en0 = $&en

* code 63
alterparam code5=1
alterparam code4=1
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
reset
op
let out = 1000 * (v(ifp) - v(ifn))
set out63 = $&out
ac lin 1 1k 1k
let gif = mag((v(ifp) - v(ifn)) / (v(xcore.quadp) - v(xcore.quadn)))
set gif63 = $&gif
noise v(ifp,ifn) iin dec 1 1k 1k
let en = 1e9 * onoise_spectrum / $gif63
set en63 = $&en

* results
let en0_nv = $en0
let en32_nv = $en32
let en63_nv = $en63
let en_nv = en32_nv
if en0_nv > en_nv
  let en_nv = en0_nv
end
if en63_nv > en_nv
  let en_nv = en63_nv
end
let bw_ghz = $bw_ghz
let quad_bw_ghz = $quad_bw
let gif_db = 20 * log10($gif32)
let out0_mv = $out0
let out32_mv = $out32
let out63_mv = $out63
let step_mv = (out63_mv - out0_mv) / 63
let quad_dc_v = $quad_dc
let ifcm_v = $ifcm
let tail_dc_v = $tail_dc
let lo_diff_v = $lo_diff
echo en is a .noise estimate with the LO held at its positive peak, the worst of codes 0, 32 and 63
print en_nv en0_nv en32_nv en63_nv bw_ghz quad_bw_ghz gif_db
print step_mv out0_mv out32_mv out63_mv quad_dc_v ifcm_v tail_dc_v lo_diff_v
.endc
.end
