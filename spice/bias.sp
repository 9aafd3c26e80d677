* bias: reference, enable steering, branch mirrors and quad tails
.subckt bias vcc vss iref en enb cta ctb ib1 ib2 icas iblo ibrep iterm ibif ibdac

* reference with beta helper, 0.1 V emitter resistors for matching
* The collector resistors hold every Vce under 1.6 V at 2.625 V. Without them the diode stack
* and a helper collector on vcc reach 1.7 V and more.
xrc0 iref c0 vss rppd w=1u l=11.3u
xq0 c0 vbn e0 vss npn13G2 Nx=1
xr0 e0 vss vss rppd w=2u l=7.2u
xrch0 vcc ch0 vss rppd w=1u l=38.4u
xqh0 ch0 iref vbn vss npn13G2 Nx=1
* helper pulldown, about 50 uA
xrh0 vbn vss vss rppd w=1u l=72u

* enable steering
* Q1 runs in both states. en steers its current into the pMOS diode and enb dumps it to vcc,
* so no device of the reference path saturates when disabled. The dump switch has a W/L of 1,
* and its large Vgs keeps Q1 under 1.6 V Vce at 2.625 V.
xq1 c1 vbn e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=2u l=7.2u
xmen p en c1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmdis vcc enb c1 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6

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
xmbrep ibrep p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmbif ibif p vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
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
xq3 c3 vbn e3 vss npn13G2 Nx=1
xr3 e3 vss vss rppd w=2u l=7.2u
xmen3 pdac en c3 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmdis3 vcc enb c3 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmtrk3 pdac nt vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.7e-6 pd=2.7e-6
xrsd vcc sdac vss rppd w=4u l=53.8u
xmpd pdac pdac sdac sdac sg13_hv_pmos w=100u l=4u ng=2 as=34e-12 ad=34e-12 ps=200.7e-6 pd=200.7e-6
* a fifth of the diode by width and by conductance, 20 uA
xrsb vcc sbdac vss rppd w=2u l=134.6u
xmbdac ibdac pdac sbdac sbdac sg13_hv_pmos w=20u l=4u ng=1 as=6.8e-12 ad=6.8e-12 ps=40.7e-6 pd=40.7e-6

* sunk branches for the vcc-referred levels, 50 uA
* hv nMOS here, because an HBT would see about 2.2 V.
xmns ns ns vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmcas icas ns vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmterm iterm ns vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6

* disabled levels for the cascode bases and the LO termination
* With every branch at its trickle these levels rise to vcc, and the devices under the
* cascodes and the LO followers would see 2.1 V. enb sinks about 125 uA from icas through the
* LNA's 7.2 kohm, which holds the cascode bases near 1.7 V at 2.625 V, and about 320 uA from
* iterm through the LO buffer's 3.5 kohm, which leaves the LO followers off.
xrcasd icas icasd vss rppd w=0.5u l=25.7u   ; 13.4 kohm against the LNA's 7.2 kohm
xmcasd icasd enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; under 1 kohm on, small beside xrcasd
xrtermd iterm itermd vss rppd w=1u l=18u   ; 4.7 kohm against the LO buffer's 3.5 kohm
xmtermd itermd enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 0.5 kohm on

* tail reference, 100 uA at the tail density of 100 uA per Nx
xrctr ctr ctrc vss rppd w=1u l=11.3u
xqtr ctrc vbt vss vss npn13G2 Nx=1
xmsht hsup enb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; full Vsg, a few mV at the helper's current
xrcht hsup cht vss rppd w=1u l=19u
xqht cht ctr vbt vss npn13G2 Nx=2
* helper pulldown, about 100 uA, well above the tails' base current at low beta
xrht vbt vss vss rppd w=2u l=62u

* loop compensation and tail base bypass
* The helper loop has a gain of several thousand at 1 kHz, which keeps the tail base line low
* in impedance, so the tails' own base-current 1/f noise stays below their shot noise. Both
* tails share this line, and its noise is common to the two IF sides. The base line's own pole
* (the helper's emitter against cbt and the tail bases) sits near 250 MHz, and with a 1.35 pF
* dominant capacitor the loop rang there for several ns whenever the LO started. 8.4 pF puts its
* unity gain well below that pole.
xcctr ctr vss cap_cmim w=75u l=75u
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
.ends bias
