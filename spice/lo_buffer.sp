* lo_buffer: LO termination, emitter followers and quad base bias
.subckt lo_buffer vcc vss lop lon lobp lobn iblo iterm qmid

* input coupling, about 1 pF (2.6 ohm at 60.5 GHz)
xcinp lop ap cap_cmim w=26u l=26u
xcinn lon an cap_cmim w=26u l=26u

* 100 ohm termination to a level below vcc
* The followers' base current (25 uA at typical, 70 uA at the slow corner and 125 C) also
* runs through the centre resistor. It is sized at 3.5 kohm, so the level stays near vcc - 0.26 V
* at typical and the follower Vce stays under 1.6 V where beta is lowest.
xrtp ap iterm vss rppd w=10u l=1.65u
xrtn an iterm vss rppd w=10u l=1.65u
xrtc vcc iterm vss rppd w=2u l=26.5u
xctc iterm vcc cap_cmim w=26u l=26u

* followers, 6 mA each, near peak fT at Nx=4
xqfp vcc ap fp vss npn13G2 Nx=4
xqfn vcc an fn vss npn13G2 Nx=4

* bias input on an hv nMOS diode, copied into a local pMOS mirror
xmlo iblo iblo vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmlo2 plo iblo vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmplo plo plo vcc vcc sg13_hv_pmos w=100u l=1u ng=1 as=34e-12 ad=34e-12 ps=200.7e-6 pd=200.7e-6
xmplo2 sref plo vcc vcc sg13_hv_pmos w=300u l=1u ng=3 as=102e-12 ad=102e-12 ps=601e-6 pd=601e-6

* follower sinks, 6 mA each, hv nMOS at 20 times the 300 uA diode
* An HBT sink here sees the follower emitter, a Vbe below the termination, whenever its own
* current is small: 2.2 V while disabled and about 1.9 V through the enable edges. The hv nMOS
* takes that, so the termination needs no disabled level and the emitters no hold.
xmsr sref sref vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same L and finger width as the sinks
xmsp fp sref vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=170u pd=170u ; eight 10 um fingers, saturated over the LO swing at the slow corner
xmsn fn sref vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=27.2p ad=27.2p ps=170u pd=170u

* coupling to the quad bases, 216 fF
* Sized against the 75 fF quad base node for 0.18 to 0.19 V peak a side.
xccp fp lobp cap_cmim w=12u l=12u
xccn fn lobn cap_cmim w=12u l=12u

* quad base bias from the quad's load centre
* The quad bases sit at 0.77 of the load's common node, so the quad's collector-base voltage
* follows its collector as the current changes. At full current this gives about 1.4 V at
* 2.375 V, as a fixed replica would. With the current gone the bases rise to 2 V at 2.625 V, the
* emitters follow, and neither the quad nor the tails see more than about 1.55 V from the trickle up.
* About 0.9 mA through 2.3 kohm keeps the quad base current's drop near 20 mV.
xrqa qmid vq vss rppd w=4u l=7.9u
xrqb vq vss vss rppd w=4u l=27u
xcvq vq vss cap_cmim w=26u l=26u
xrfp vq lobp vss rppd w=1u l=1.9u
xrfn vq lobn vss rppd w=1u l=1.9u

* wire estimates
cwfp fp vss 8f
cwfn fn vss 8f
cwbp lobp vss 10f
cwbn lobn vss 10f
.ends lo_buffer
