core_noise: IF input noise at 1 kHz of the extracted core, LO held at its positive peak
.include ../spice/howler_controls.sp
.include ../spice/level_shift.sp
.include ../spice/bias.sp
.include ../spice/lna.sp
.include ../spice/balun.sp
.include ../spice/coil.sp
.include ../spice/lo_buffer.sp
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

* LO buffer behind its terminated inputs, held at the positive LO peak by a floating DC source
rlop lop 0 50
rlon lon 0 50
xlo vcc 0 lop lon lobp lobn iblo iterm qmid lo_buffer
vpeak lobp lobn dc {2*lo_peak}

* AC reference for the IF gain, into the quad emitters
iin emp emn dc 0 ac 1m

xcore vcc 0 emp emn lobp lobn ifp ifn ibif ibdac vcasc hrail qmid d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 howler_core

* next stage
clp ifp 0 2p
cln ifn 0 2p
rlp ifp 0 10k
rln ifn 0 10k

.control
set num_threads=1

* code 32
op
ac lin 1 1k 1k
let gif = mag((v(ifp) - v(ifn)) / (v(xcore.quadp) - v(xcore.quadn)))
set gif32 = $&gif
noise v(ifp,ifn) iin dec 1 1k 1k
let en = 1e9 * onoise_spectrum / $gif32
set en32 = $&en

* code 0
alterparam code5=0
reset
op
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
ac lin 1 1k 1k
let gif = mag((v(ifp) - v(ifn)) / (v(xcore.quadp) - v(xcore.quadn)))
set gif63 = $&gif
noise v(ifp,ifn) iin dec 1 1k 1k
let en = 1e9 * onoise_spectrum / $gif63
set en63 = $&en

* worst of the three codes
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
let gif_db = 20 * log10($gif32)
echo en is a .noise estimate with the LO held at its positive peak, the worst of codes 0, 32 and 63
print en_nv en0_nv en32_nv en63_nv gif_db
.endc
.end
