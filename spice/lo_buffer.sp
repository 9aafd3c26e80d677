* lo_buffer: LO termination, emitter followers and quad base bias
.subckt lo_buffer vcc vss lop lon lobp lobn iblo ibrep iterm enb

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

* bias inputs on hv nMOS diodes, copied into local pMOS mirrors
* A beta-helped HBT reference with its emitter resistor, and the replica below, stack about
* 2.1 V at -40 C, more than a bias pin may take, so they are fed from vcc here.
xmlo iblo iblo vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmlo2 plo iblo vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmplo plo plo vcc vcc sg13_hv_pmos w=100u l=1u ng=1 as=34e-12 ad=34e-12 ps=200.7e-6 pd=200.7e-6
xmplo2 sref plo vcc vcc sg13_hv_pmos w=300u l=1u ng=3 as=102e-12 ad=102e-12 ps=601e-6 pd=601e-6
xmrep ibrep ibrep vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmrep2 prep ibrep vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4e-12 ad=3.4e-12 ps=20.7e-6 pd=20.7e-6
xmprep prep prep vcc vcc sg13_hv_pmos w=40u l=2u ng=1 as=13.6e-12 ad=13.6e-12 ps=80.7e-6 pd=80.7e-6
xmprep2 vq prep vcc vcc sg13_hv_pmos w=400u l=2u ng=10 as=136e-12 ad=136e-12 ps=807e-6 pd=807e-6

* sink reference with beta helper, 300 uA over 0.35 V of rppd
* Running the reference near the sink density keeps the sink degeneration from growing at
* -40 C, where the sink base-collector junction has the least margin. The collector resistors
* keep the reference and helper Vce under 1.6 V at 2.625 V.
xrcsr sref csr vss rppd w=1u l=5.5u
xqsr csr vsb esr vss npn13G2 Nx=1
xresr esr vss vss rppd w=2u l=8.6u
xmsh hsup enb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; full Vsg, a few mV at the helper's current
xrcsh hsup csh vss rppd w=1u l=11.3u
xqsh csh sref vsb vss npn13G2 Nx=4
xrsh vsb vss vss rppd w=0.5u l=100u

* follower sinks, 6 mA over 48 ohm
* The 0.25 to 0.31 V of emitter degeneration keeps their Vce under 1.6 V at 2.625 V and 125 C.
xqsp fp vsb esp vss npn13G2 Nx=6
xresp esp vss vss rppd w=10u l=1.58u
xqsn fn vsb esn vss npn13G2 Nx=6
xresn esn vss vss rppd w=10u l=1.58u

* follower emitter hold while disabled
* The bias block pulls the termination level down to about 1.5 V, so the followers are off,
* and a divider on enb holds both emitter nodes near half of vcc. Without it the sinks see
* 2.2 V. The helper's collector opens while disabled for the same reason.
xrfh1 enb fhold vss rppd w=0.5u l=42u   ; 22 kohm, with xrfh2 about 0.55 of enb
xrfh2 fhold vss vss rppd w=0.5u l=50u   ; 26 kohm
xmfhp fp enb fhold vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; minimum size on the 60 GHz follower output
xmfhn fn enb fhold vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; as xmfhp

* coupling to the quad bases, 216 fF
* Sized against the 75 fF quad base node for 0.18 to 0.19 V peak a side.
xccp fp lobp cap_cmim w=12u l=12u
xccn fn lobn cap_cmim w=12u l=12u

* quad base replica
* 1 mA at the quad device density (0.5 mA per Nx) over 0.5 V of rppd sets the quad emitters
* and tail nodes near 0.5 V. The quad base current, up to about 50 uA at 125 C, stays a few %
* of it, and the 560 ohm feeds drop about 15 mV.
xqrq vq vq r3 vss npn13G2 Nx=2
xrr3 r3 vss vss rppd w=10u l=19u
xcvq vq vss cap_cmim w=26u l=26u
xrfp vq lobp vss rppd w=1u l=1.9u
xrfn vq lobn vss rppd w=1u l=1.9u

* wire estimates
cwfp fp vss 8f
cwfn fn vss 8f
cwbp lobp vss 10f
cwbn lobn vss 10f
.ends lo_buffer
