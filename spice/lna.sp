* lna: two-stage npn13G2 cascode, 59 to 63 GHz
.subckt lna vcc vss rfin out ib1 ib2 icas en enb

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
Xra1 ib1 ca1 vss rppd w=0.5u l=5.5u        ; 3 kohm, holds xqa1 Vce under 1.6 V at -40 C
XQh1 hc1 ib1 ga1 vss npn13G2 Nx=1          ; beta helper
XMh1 hs1 enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the helper while disabled
Xrhc1 hs1 hc1 vss rppd w=0.5u l=28u        ; 14 kohm, holds xqh1 Vce under 1.6 V at 2.625 V
Xrh1 ga1 vss vss rppd w=0.5u l=40u         ; helper pulldown, 40 uA
XQb1 qb1 ga1 vss vss npn13G2 Nx=5          ; 500 uA
Xrbx1 pd1 qs1 vss rppd w=1u l=2u           ; 600 ohm, holds xqb1 Vce under 1.6 V
XMq1 qs1 en qb1 vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=2.4p ps=13.4u pd=6.96u ; opens xqb1 while disabled, about 145 mV at 500 uA
XMp1 pd1 pd1 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XMp2 nc1 pd1 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XQc1 nc1 gc1 ec1 vss npn13G2 Nx=1          ; 500 uA, same density as xq1
Xrec1 ec1 vss vss rppd w=20u l=0.5u        ; 10 ohm, 8 x the DC loss of xle1
Xrc1 nc1 gc1 vss rppd w=0.5u l=23u         ; 12 kohm, 8 x xrb1, cancels the base current drop
Xbc1 nc1 vss cap_cmim w=14u l=14u          ; bias line bypass
Xrb1 nc1 b1 vss rppd w=0.5u l=2.8u         ; 1.5 kohm feed, light enough on the input

* stage 2 bias, as stage 1 with a 1:10 last step
XQa2 ca2 ga2 vss vss npn13G2 Nx=1
Xra2 ib2 ca2 vss rppd w=0.5u l=5.5u
XQh2 hc2 ib2 ga2 vss npn13G2 Nx=1
XMh2 hs2 enb vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the helper while disabled
Xrhc2 hs2 hc2 vss rppd w=0.5u l=28u
Xrh2 ga2 vss vss rppd w=0.5u l=40u
XQb2 qb2 ga2 vss vss npn13G2 Nx=5
Xrbx2 pd2 qs2 vss rppd w=1u l=2u
XMq2 qs2 en qb2 vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=2.4p ps=13.4u pd=6.96u ; opens xqb2 while disabled, about 145 mV at 500 uA
XMp3 pd2 pd2 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XMp4 nc2 pd2 vcc vcc sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=86u pd=62u
XQc2 nc2 gc2 ec2 vss npn13G2 Nx=1          ; 500 uA, same density as xq3
Xrec2 ec2 vss vss rppd w=10u l=0.7u        ; 25 ohm, 10 x the DC loss of xle2
Xrc2 nc2 gc2 vss rppd w=0.5u l=29u         ; 15 kohm, 10 x xrb2
Xbc2 nc2 vss cap_cmim w=14u l=14u
Xrb2 nc2 b2 vss rppd w=0.5u l=2.8u

* cascode bases
Xrcas vcc icas vss rppd w=0.5u l=14u       ; 7.2 kohm, 0.45 V at 50 uA plus the cascode base current
Xccas icas vss cap_cmim w=20u l=20u
Xrs1 icas cb1 vss rppd w=2u l=1.5u         ; 230 ohm, separates the two stages' base bypasses
Xcs1 cb1 vss cap_cmim w=20u l=20u
Xrs2 icas cb2 vss rppd w=2u l=1.5u
Xcs2 cb2 vss cap_cmim w=20u l=20u
.ends lna
