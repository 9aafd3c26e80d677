* supplies, 100 uA reference with 1 Mohm output resistance, enable and mid-scale code 32 on the 1.2 V pins through 100 ohm
.param vddd=1.2 enable=1

vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
iref vcc iref_pin 100u
riref vcc iref_pin 1meg
cref iref_pin 0 1p

venable enable_src 0 {enable*vddd}
renable enable_src bias_en 100
vcode5 code5_src 0 {vddd}
rcode5 code5_src code5 100
rcode4 code4 0 100
rcode3 code3 0 100
rcode2 code2 0 100
rcode1 code1 0 100
rcode0 code0 0 100
