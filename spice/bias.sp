* bias: reference, enable steering, branch mirrors and quad tails
.subckt bias vcc vss iref en enb cta ctb ib1 ib2 iblo iterm ibif ibdac hrail vcasc

* reference with beta helper, 0.1 V emitter resistors for matching
* The collector resistor holds the diode under 1.6 V at 2.625 V. The reference pin's current
* never stops, so it drops its 0.3 V in every state.
xrc0 iref c0 vss rppd w=1u l=11.3u
xq0 c0 vbn e0 vss npn13G2 Nx=1
xr0 e0 vss vss rppd w=2u l=7.2u
xqh0 hrail iref vbn vss npn13G2 Nx=1
* helper pulldown, about 50 uA
xrh0 vbn vss vss rppd w=1u l=72u
* The helper loop's dominant node is iref, at a few tens of fF it crossed unity near 12 GHz with
* 25 degrees of margin. 1 pF there brings the crossing to 90 to 150 MHz with 89 degrees.
xciref iref vss cap_cmim w=26u l=26u   ; 1 pF

* enable steering
* Q1 runs in both states. en steers its current into the pMOS diode and enb dumps it to vcc,
* so no device of the reference path saturates when disabled. The dump switch has a W/L of 3,
* which leaves Q1's collector between 0.8 and 1.1 V at 2.625 V. At a W/L of 1 it could not carry
* the 100 uA, and Q1 saturated with its collector near 0.2 V.
xq1 c1 vbn e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=2u l=7.2u
xmen p en c1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmdis vcc enb c1 vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6

* trickle, always on
* 1/10 by pMOS width and 1/100 by nMOS W/L give 0.1 % of the reference, so no HBT of any
* block sits at zero current while disabled.
xq2 c2 vbn e2 vss npn13G2 Nx=1
xr2 e2 vss vss rppd w=2u l=7.2u
xmpt c2 c2 vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmpt2 nt c2 vcc vcc sg13_hv_pmos w=4u l=2u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.7e-6 pd=8.7e-6
xmt nt nt vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmtrk p nt vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6

* pMOS diode and sourced branches, 100 uA units
* W/L of 20 leaves Vsd(sat) near 0.4 V, so the pins may rise to vcc - 0.6 V. The sink
* reference is half a unit.
xmp0 p p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmb1 ib1 p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmb2 ib2 p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmblo iblo p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmbif ibif p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
* The IF reference's helper loop in the core has its dominant node on ibif, so its capacitor is
* placed here and the drawn core stays as it is. Without it that loop crossed unity at 730 MHz
* with 31 degrees of margin (tt, 27 C), and 1.5 pF brings it to 70 to 140 MHz with 64 degrees or more.
xcibif ibif vss cap_cmim w=32u l=32u   ; 1.5 pF
xmbsink ns p vcc vcc sg13_hv_pmos w=20u l=2u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6
* 5 % wider, for the tails' lower Vce against their reference
xmbtail ctr p vcc vcc sg13_hv_pmos w=42u l=2u ng=1 as=14.28e-12 ad=14.28e-12 ps=84.7e-6 pd=84.7e-6

* trim DAC reference, a branch of its own
* At the ends of the code the DAC puts 64 copies of this current on one side, so its 1/f
* noise reaches the IF input in full there. The shared pMOS diode and a small mirror gave
* about 27 nV/rtHz. This branch has its own mirror with 0.35 V of rppd source degeneration
* instead, which settles in tens of ns. The wells are tied to the sources to save the
* headroom that the degeneration takes. Devices twice as wide were 0.3 nV/rtHz quieter, but
* the operating point then failed more often with mismatch at 125 C.
* The untrimmed offset comes mostly from Vbe mismatch and grows with absolute temperature, so a
* temperature-flat DAC left about 40 % of the correction as drift across -40 to 125 C. xqa runs
* 400 uA on one unit and xq3 100 uA on eight, which puts VT ln 32 (0.1 V at 27 C) across xr3:
* 16 % less current at -40 C and 22 % more at 125 C, three quarters of a pure PTAT slope because
* the log term falls as the current rises. At 100 uA in xqa the reference added 0.35 nV/rtHz
* more IF noise at the ends of the code. xqa is fed from the always-on trickle diode, so xq3
* runs in both states as before.
xmpa na c2 vcc vcc sg13_hv_pmos w=160u l=2u ng=4 as=54.4e-12 ad=54.4e-12 ps=322.8e-6 pd=322.8e-6 ; four times xmpt, 400 uA
xqa na na vss vss npn13G2 Nx=1   ; one unit at 400 uA against xq3's eight at 100 uA, a density ratio of 32
xq3 c3 na e3 vss npn13G2 Nx=8   ; eight units, see xqa
xr3 e3 vss vss rppd w=2u l=7.7u   ; trimmed for 20 uA in ibdac at 27 C
xmen3 pdac en c3 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmdis3 vcc enb c3 vss sg13_hv_nmos w=6u l=2u ng=1 as=2.04e-12 ad=2.04e-12 ps=12.68e-6 pd=12.68e-6 ; as xmdis
xmtrk3 pdac nt vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xrsd vcc sdac vss rppd w=4u l=53.8u
xmpd pdac pdac sdac sdac sg13_hv_pmos w=100u l=4u ng=2 as=34e-12 ad=34e-12 ps=200.7e-6 pd=200.7e-6
* a fifth of the diode by width and by conductance, 20 uA
xrsb vcc sbdac vss rppd w=2u l=134.6u
xmbdac ibdac pdac sbdac sbdac sg13_hv_pmos w=20u l=4u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6

* sunk branch for the LO termination level, 50 uA
* hv nMOS here, because an HBT would see about 2.2 V.
xmns ns ns vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmterm iterm ns vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6

* tail reference, 100 uA at the tail density of 100 uA per Nx
xqtrd ctr ctr ctrc vss npn13G2 Nx=1   ; takes back the helper's Vbe, so xqtr sits near one Vbe at any current
xqtr ctrc vbt vss vss npn13G2 Nx=1
xqht hrail ctr vbt vss npn13G2 Nx=2
* helper pulldown, about 100 uA, well above the tails' base current at low beta
xrht vbt vss vss rppd w=2u l=62u

* loop compensation and tail base bypass
* The helper loop has a gain of several thousand at 1 kHz, which keeps the tail base line low
* in impedance, so the tails' own base-current 1/f noise stays below their shot noise. Both
* tails share this line, and its noise is common to the two IF sides. The base line's own pole
* (the helper's emitter against cbt and the tail bases) sits near 250 MHz, and with a 1.35 pF
* dominant capacitor the loop rang there for several ns whenever the LO started. 8.4 pF alone
* stopped the ringing but was slow to recover from the LO start, and 3.75 pF alone rang again at
* -40 C. The 300 ohm in series puts a zero near 60 MHz, so by a hand estimate the loop crosses over
* at 100 to 200 MHz with its phase held up, and the 8.4 pF still sets the gain at 1 kHz.
xrcz ctr ctrz vss rppd w=4u l=4.5u
xcctr ctrz vss cap_cmim w=75u l=75u
xcbt vbt vss cap_cmim w=30u l=30u

* quad tails, 4 mA each
* 4 x Nx=10 a side keeps Vbe low at -40 C, where the collector sits near 0.5 V.
xta1 cta vbt vss vss npn13G2 Nx=10
xta2 cta vbt vss vss npn13G2 Nx=10
xta3 cta vbt vss vss npn13G2 Nx=10
xta4 cta vbt vss vss npn13G2 Nx=10
xtb1 ctb vbt vss vss npn13G2 Nx=10
xtb2 ctb vbt vss vss npn13G2 Nx=10
xtb3 ctb vbt vss vss npn13G2 Nx=10
xtb4 ctb vbt vss vss npn13G2 Nx=10

* helper rail
* Every beta helper's collector sits on two diode drops, which stay between the helper's own
* base and 1.6 V above its emitter from the trickle up, so no helper needs a switch and each keeps
* its line driven through both enable edges. About 0.9 mA at 2.5 V through 1 kohm, of which the
* helpers take a few hundred uA.
xrhr vcc hrail vss rppd w=4u l=14.8u
xqhr1 hrail hrail hmid vss npn13G2 Nx=2   ; two units for up to about 1.2 mA with the helpers at their trickle
xqhr2 hmid hmid vss vss npn13G2 Nx=2   ; as xqhr1
xchr hrail vss cap_cmim w=20u l=20u   ; 0.6 pF, holds the rail against the helpers' fast current steps

* cascode gate level, 0.78 of vcc
* The hv nMOS in series with the LNA's 500 uA mirror devices and the IF sinks take this on
* their gates. It lets them conduct fully at 2.375 V and stops their sources near 1.5 V when
* the current is gone, so the HBTs under them stay under 1.6 V in every state. The IF sink
* cascodes run in triode, and their gate-drain capacitance carries the IF output's common-mode
* step at LO start onto this node, 7 mV within 2 ns with 24 kohm and no capacitor. 5.4 pF under
* 12 kohm keeps that step to about 1 mV.
xrca vcc vcasc vss rppd w=0.5u l=30.5u
xrcb vcasc vss vss rppd w=0.5u l=108u
xcca vcasc vss cap_cmim w=60u l=60u
.ends bias
