* howler_core: switching quad, IF amplifier and trim DAC (the drawn core)
.subckt howler_core vcc vss emp emn lobp lobn ifp ifn ibif ibdac en enb d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0
Xmix vcc vss emp emn lobp lobn quadp quadn mixer
Xif vcc vss quadp quadn ifp ifn tapp tapn ibif en enb if_amp
Xdac vcc vss tapp tapn ibdac d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 trim_dac

* quad emitter hold while disabled
* With the tails at their trickle the quad emitters fall to ground and the quad would see
* the whole supply. enb feeds a divider to about half of vcc, and the switches hold both
* emitter nodes there, so the quad and the tails each take about 1.3 V. Enabled, enb and the
* divider sit at vss and the switches are off.
XRQH1 enb qhold vss rppd w=0.5u l=42u   ; 22 kohm, with XRQH2 about 0.55 of enb, 55 uA while disabled
XRQH2 qhold vss vss rppd w=0.5u l=50u   ; 26 kohm
XMQHp emp enb qhold vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; minimum size, about 1 fF on the 61 GHz emitter node
XMQHn emn enb qhold vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u ; as XMQHp

.ends howler_core
