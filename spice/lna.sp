* lna: two-stage npn13G2 cascode, 59 to 63 GHz
.subckt lna vcc vss rfin out ib1 ib2 hrail vcasc

* input match
Xdc rfin in1 cap_cmim w=18u l=18u         ; 490 fF, -j5 ohm at 61 GHz, taken up by xlb
Xlb in1 b1 coil l=140p q=15                ; tunes out the input capacitance of xq1
Cwin in1 vss 8f                            ; wire estimate, pad side
Cwb1 b1 vss 5f                             ; wire estimate

* stage 1, 4 mA
XQ1 c1 b1 e1 vss npn13G2 Nx=8              ; 0.5 mA per Nx, fT about 240 GHz
Xle1 e1 vss coil l=46p q=15                ; sets the real part of the input
XQ2 n1 cb1 c1 vss npn13G2 Nx=8             ; cascode, same density as xq1

* interstage tank
* xrt1 and the stage 2 input load the tank down to a Q near 1.2, so the wcs
* capacitors and the slower HBTs at 125 C hardly detune it.
Xlt1 vcc n1 coil l=90p q=15                ; resonates about 75 fF at 61 GHz
Xrt1 vcc n1 vss rppd w=3u l=1u             ; 110 ohm
Xcc n1 b2 cap_cmim w=12u l=12u             ; 220 fF coupling
Cwn1 n1 vss 8f                             ; wire estimate
Cwb2 b2 vss 5f                             ; wire estimate

* stage 2, 5 mA
XQ3 c3 b2 e3 vss npn13G2 Nx=10             ; 0.5 mA per Nx
Xle2 e3 vss coil l=100p q=15               ; heavy degeneration sets the stage gain and keeps mu above 1
XQ4 out cb2 c3 vss npn13G2 Nx=10           ; cascode, drives the balun primary
Cwout out vss 8f                           ; wire estimate

* stage 1 bias
* ib1 is first raised to 500 uA by area ratio (xqa1 to xqb1), then mirrored at the
* same density into xq1 (xqc1 Nx=1 to xq1 Nx=8), so the ratio holds over temperature.
* An emitter resistor in the RF device would need a bypass capacitor, and that
* capacitive degeneration gave a negative input resistance near 10 GHz.
XQa1 ca1 ga1 vss vss npn13G2 Nx=1          ; reference diode, 100 uA
XQs1 ib1 ib1 ca1 vss npn13G2 Nx=1          ; takes back the helper's Vbe, so xqa1 sits near one Vbe at any current
XQh1 hrail ib1 ga1 vss npn13G2 Nx=1       ; beta helper on the bias block's rail
Xrh1 ga1 vss vss rppd w=0.5u l=40u         ; helper pulldown, 40 uA
Xci1 ib1 vss cap_cmim w=37u l=37u          ; 2 pF, helper loop crosses at 150 to 350 MHz, 47 degrees at 5.7 GHz without it
XQb1 qb1 ga1 vss vss npn13G2 Nx=5          ; 500 uA
Xrbx1 pd1 qs1 vss rppd w=1u l=2u           ; 600 ohm, takes 0.3 V off XMq1's drain
XMq1 qs1 vcasc qb1 vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=2.4p ps=13.4u pd=6.96u ; cascode, stops qb1 near 1.5 V when the current is gone
XMp1 pd1 pd1 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XMp2 nc1 pd1 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XQc1 nc1 gc1 ec1 vss npn13G2 Nx=1          ; 500 uA, same density as xq1
Xrec1 ec1 vss vss rppd w=20u l=0.5u        ; 10 ohm, 8 x the DC loss of xle1
Xrc1 nc1 gc1 vss rppd w=0.5u l=23u         ; 12 kohm, 8 x xrb1, cancels the base current drop
Xbc1 nc1 vss cap_cmim w=14u l=14u          ; bias line bypass
Xrb1 nc1 b1 vss rppd w=0.5u l=2.8u         ; 1.5 kohm feed, light enough on the input

* stage 2 bias, as stage 1 with a 1:10 last step
XQa2 ca2 ga2 vss vss npn13G2 Nx=1
XQs2 ib2 ib2 ca2 vss npn13G2 Nx=1
XQh2 hrail ib2 ga2 vss npn13G2 Nx=1
Xrh2 ga2 vss vss rppd w=0.5u l=40u
Xci2 ib2 vss cap_cmim w=37u l=37u          ; as Xci1
XQb2 qb2 ga2 vss vss npn13G2 Nx=5
Xrbx2 pd2 qs2 vss rppd w=1u l=2u
XMq2 qs2 vcasc qb2 vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=2.4p ps=13.4u pd=6.96u ; as XMq1
XMp3 pd2 pd2 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XMp4 nc2 pd2 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XQc2 nc2 gc2 ec2 vss npn13G2 Nx=1          ; 500 uA, same density as xq3
Xrec2 ec2 vss vss rppd w=10u l=0.7u        ; 25 ohm, 10 x the DC loss of xle2
Xrc2 nc2 gc2 vss rppd w=0.5u l=29u         ; 15 kohm, 10 x xrb2
Xbc2 nc2 vss cap_cmim w=14u l=14u
Xrb2 nc2 b2 vss rppd w=0.5u l=2.8u

* cascode bases at 0.775 of vcc
* The devices under the cascodes stay under 1.6 V while their Vbe stays large, and the cascodes
* do while it is small, so this level is fixed to the supply rather than to the bias current and
* holds both from the trickle up: near 2.0 V at 2.625 V with the stages at full current or at their
* trickle. The divider's 1.5 kohm drops 25 mV (-40 C) to 70 mV (125 C) of cascode base current.
Xrcas vcc icas vss rppd w=1u l=7.2u        ; 1.9 kohm
Xrcasb icas vss vss rppd w=1u l=25.1u      ; 6.55 kohm
Xccas icas vss cap_cmim w=20u l=20u
Xrs1 icas cb1 vss rppd w=2u l=1.5u         ; 230 ohm, separates the two stages' base bypasses
Xcs1 cb1 vss cap_cmim w=20u l=20u
Xrs2 icas cb2 vss rppd w=2u l=1.5u
Xcs2 cb2 vss cap_cmim w=20u l=20u
.ends lna
