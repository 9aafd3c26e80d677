* trim_dac: binary-grouped hv nMOS sinks steered between the IF pair emitters
.subckt trim_dac vcc vss tapp tapn ibdac d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0

* reference diode
* Eight devices of 2.4 times the unit length give the W/L of 3.33 units, so the 20 uA
* reference makes 6 uA units. The long devices keep the reference 1/f noise, which every
* unit shares, small at the ends of the code.
XMR0 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR1 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR2 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR3 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR4 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR5 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR6 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XMR7 ibdac ibdac vss vss sg13_hv_nmos w=5u l=24u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u

* fixed unit on tapp, so code 32 is balanced
* Its switch is held on to give it the same drain voltage as the steered units.
XM0 fixed ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XSF tapp vcc fixed vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* units and steering pairs
* 6 uA units of 50 um2 have a Vdsat of 0.37 to 0.45 V, so they stay saturated with the
* 0.67 V left below the switches at 2.375 V and -40 C. A high d_k takes the bit's current
* from tapn and raises ifp. Switch widths scale with the bit current, which gives each switch
* about the same drop (30 mV at the slow corner).

* bit 5
XM5_0 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_1 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_2 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_3 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_4 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_5 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_6 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_7 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_8 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_9 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_10 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_11 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_12 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_13 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_14 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_15 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_16 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_17 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_18 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_19 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_20 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_21 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_22 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_23 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_24 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_25 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_26 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_27 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_28 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_29 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_30 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM5_31 s5 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS5p tapn d5 s5 vss sg13_hv_nmos w=16u l=0.45u ng=1 as=7.68p ad=7.68p ps=32.96u pd=32.96u
XS5n tapp db5 s5 vss sg13_hv_nmos w=16u l=0.45u ng=1 as=7.68p ad=7.68p ps=32.96u pd=32.96u

* bit 4
XM4_0 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_1 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_2 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_3 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_4 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_5 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_6 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_7 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_8 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_9 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_10 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_11 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_12 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_13 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_14 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM4_15 s4 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS4p tapn d4 s4 vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u
XS4n tapp db4 s4 vss sg13_hv_nmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=16.96u pd=16.96u

* bit 3
XM3_0 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_1 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_2 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_3 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_4 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_5 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_6 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM3_7 s3 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS3p tapn d3 s3 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u
XS3n tapp db3 s3 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u

* bit 2
XM2_0 s2 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM2_1 s2 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM2_2 s2 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM2_3 s2 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS2p tapn d2 s2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u
XS2n tapp db2 s2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.96p ad=0.96p ps=4.96u pd=4.96u

* bit 1
XM1_0 s1 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XM1_1 s1 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS1p tapn d1 s1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XS1n tapp db1 s1 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u

* bit 0
XM0_0 s0 ibdac vss vss sg13_hv_nmos w=5u l=10u ng=1 as=2.4p ad=2.4p ps=10.96u pd=10.96u
XS0p tapn d0 s0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
XS0n tapp db0 s0 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.48p ad=0.48p ps=2.96u pd=2.96u
.ends trim_dac
