* if_amp: degenerated bipolar pair with emitter-follower outputs
.subckt if_amp vcc vss inp inn ifp ifn tapp tapn ibif vcasc hrail

* input pair
* Eight Nx=1 units a side. Their base-current 1/f noise sees only the 40 ohm mixer side
* loads, so Nx=2 units would gain under 1 nV/rtHz and cost 10 % of the IF bandwidth.
XPa colp inp tapp vss npn13G2 Nx=1
XPb colp inp tapp vss npn13G2 Nx=1
XPc colp inp tapp vss npn13G2 Nx=1
XPd colp inp tapp vss npn13G2 Nx=1
XPe colp inp tapp vss npn13G2 Nx=1
XPf colp inp tapp vss npn13G2 Nx=1
XPg colp inp tapp vss npn13G2 Nx=1
XPh colp inp tapp vss npn13G2 Nx=1
XNa coln inn tapn vss npn13G2 Nx=1
XNb coln inn tapn vss npn13G2 Nx=1
XNc coln inn tapn vss npn13G2 Nx=1
XNd coln inn tapn vss npn13G2 Nx=1
XNe coln inn tapn vss npn13G2 Nx=1
XNf coln inn tapn vss npn13G2 Nx=1
XNg coln inn tapn vss npn13G2 Nx=1
XNh coln inn tapn vss npn13G2 Nx=1

* degeneration, 50 ohm on 1200 um2 for 1/f noise
* The follower base-current noise and the DAC unit noise reach the input through the
* degeneration, so it is kept low. The IF gain is then near 13 dB.
XRDp tapp tail vss rppd w=79u l=15.2u
XRDn tapn tail vss rppd w=79u l=15.2u

* loads, 355 ohm on 1200 um2 dropping 0.51 V at 1.45 mA
XRLp vcc colp vss rppd w=29.7u l=40.4u
XRLn vcc coln vss rppd w=29.7u l=40.4u

* output followers, 16 Nx=1 units a side for low base-current 1/f noise through the loads
XFP0 vcc colp ifp vss npn13G2 Nx=1
XFP1 vcc colp ifp vss npn13G2 Nx=1
XFP2 vcc colp ifp vss npn13G2 Nx=1
XFP3 vcc colp ifp vss npn13G2 Nx=1
XFP4 vcc colp ifp vss npn13G2 Nx=1
XFP5 vcc colp ifp vss npn13G2 Nx=1
XFP6 vcc colp ifp vss npn13G2 Nx=1
XFP7 vcc colp ifp vss npn13G2 Nx=1
XFP8 vcc colp ifp vss npn13G2 Nx=1
XFP9 vcc colp ifp vss npn13G2 Nx=1
XFP10 vcc colp ifp vss npn13G2 Nx=1
XFP11 vcc colp ifp vss npn13G2 Nx=1
XFP12 vcc colp ifp vss npn13G2 Nx=1
XFP13 vcc colp ifp vss npn13G2 Nx=1
XFP14 vcc colp ifp vss npn13G2 Nx=1
XFP15 vcc colp ifp vss npn13G2 Nx=1
XFN0 vcc coln ifn vss npn13G2 Nx=1
XFN1 vcc coln ifn vss npn13G2 Nx=1
XFN2 vcc coln ifn vss npn13G2 Nx=1
XFN3 vcc coln ifn vss npn13G2 Nx=1
XFN4 vcc coln ifn vss npn13G2 Nx=1
XFN5 vcc coln ifn vss npn13G2 Nx=1
XFN6 vcc coln ifn vss npn13G2 Nx=1
XFN7 vcc coln ifn vss npn13G2 Nx=1
XFN8 vcc coln ifn vss npn13G2 Nx=1
XFN9 vcc coln ifn vss npn13G2 Nx=1
XFN10 vcc coln ifn vss npn13G2 Nx=1
XFN11 vcc coln ifn vss npn13G2 Nx=1
XFN12 vcc coln ifn vss npn13G2 Nx=1
XFN13 vcc coln ifn vss npn13G2 Nx=1
XFN14 vcc coln ifn vss npn13G2 Nx=1
XFN15 vcc coln ifn vss npn13G2 Nx=1

* reference with beta helper, 100 uA at 50 mV of degeneration
* A diode in series with the reference's collector takes back the helper's Vbe, so the reference
* sits near one Vbe at any current. A collector resistor drops nothing while the current is
* coming or going, and two Vbe at -40 C are 1.65 V. The helper's collector is on the bias
* block's rail.
XQD ibif ibif cref vss npn13G2 Nx=1
XQR cref bias eref vss npn13G2 Nx=1
XRR eref vss vss rppd w=12.5u l=24u
XQH hrail ibif bias vss npn13G2 Nx=1
XRH bias vss vss rppd w=2u l=169u

* tail and follower sinks, 2.5 mA each, 25 Nx=1 units at the reference density
XQT0 tsink bias et vss npn13G2 Nx=1
XQT1 tsink bias et vss npn13G2 Nx=1
XQT2 tsink bias et vss npn13G2 Nx=1
XQT3 tsink bias et vss npn13G2 Nx=1
XQT4 tsink bias et vss npn13G2 Nx=1
XQT5 tsink bias et vss npn13G2 Nx=1
XQT6 tsink bias et vss npn13G2 Nx=1
XQT7 tsink bias et vss npn13G2 Nx=1
XQT8 tsink bias et vss npn13G2 Nx=1
XQT9 tsink bias et vss npn13G2 Nx=1
XQT10 tsink bias et vss npn13G2 Nx=1
XQT11 tsink bias et vss npn13G2 Nx=1
XQT12 tsink bias et vss npn13G2 Nx=1
XQT13 tsink bias et vss npn13G2 Nx=1
XQT14 tsink bias et vss npn13G2 Nx=1
XQT15 tsink bias et vss npn13G2 Nx=1
XQT16 tsink bias et vss npn13G2 Nx=1
XQT17 tsink bias et vss npn13G2 Nx=1
XQT18 tsink bias et vss npn13G2 Nx=1
XQT19 tsink bias et vss npn13G2 Nx=1
XQT20 tsink bias et vss npn13G2 Nx=1
XQT21 tsink bias et vss npn13G2 Nx=1
XQT22 tsink bias et vss npn13G2 Nx=1
XQT23 tsink bias et vss npn13G2 Nx=1
XQT24 tsink bias et vss npn13G2 Nx=1
XRT et vss vss rppd w=62.4u l=4.5u

XQSP0 fsp bias esp vss npn13G2 Nx=1
XQSP1 fsp bias esp vss npn13G2 Nx=1
XQSP2 fsp bias esp vss npn13G2 Nx=1
XQSP3 fsp bias esp vss npn13G2 Nx=1
XQSP4 fsp bias esp vss npn13G2 Nx=1
XQSP5 fsp bias esp vss npn13G2 Nx=1
XQSP6 fsp bias esp vss npn13G2 Nx=1
XQSP7 fsp bias esp vss npn13G2 Nx=1
XQSP8 fsp bias esp vss npn13G2 Nx=1
XQSP9 fsp bias esp vss npn13G2 Nx=1
XQSP10 fsp bias esp vss npn13G2 Nx=1
XQSP11 fsp bias esp vss npn13G2 Nx=1
XQSP12 fsp bias esp vss npn13G2 Nx=1
XQSP13 fsp bias esp vss npn13G2 Nx=1
XQSP14 fsp bias esp vss npn13G2 Nx=1
XQSP15 fsp bias esp vss npn13G2 Nx=1
XQSP16 fsp bias esp vss npn13G2 Nx=1
XQSP17 fsp bias esp vss npn13G2 Nx=1
XQSP18 fsp bias esp vss npn13G2 Nx=1
XQSP19 fsp bias esp vss npn13G2 Nx=1
XQSP20 fsp bias esp vss npn13G2 Nx=1
XQSP21 fsp bias esp vss npn13G2 Nx=1
XQSP22 fsp bias esp vss npn13G2 Nx=1
XQSP23 fsp bias esp vss npn13G2 Nx=1
XQSP24 fsp bias esp vss npn13G2 Nx=1
XRSP esp vss vss rppd w=62.4u l=4.5u

XQSN0 fsn bias esn vss npn13G2 Nx=1
XQSN1 fsn bias esn vss npn13G2 Nx=1
XQSN2 fsn bias esn vss npn13G2 Nx=1
XQSN3 fsn bias esn vss npn13G2 Nx=1
XQSN4 fsn bias esn vss npn13G2 Nx=1
XQSN5 fsn bias esn vss npn13G2 Nx=1
XQSN6 fsn bias esn vss npn13G2 Nx=1
XQSN7 fsn bias esn vss npn13G2 Nx=1
XQSN8 fsn bias esn vss npn13G2 Nx=1
XQSN9 fsn bias esn vss npn13G2 Nx=1
XQSN10 fsn bias esn vss npn13G2 Nx=1
XQSN11 fsn bias esn vss npn13G2 Nx=1
XQSN12 fsn bias esn vss npn13G2 Nx=1
XQSN13 fsn bias esn vss npn13G2 Nx=1
XQSN14 fsn bias esn vss npn13G2 Nx=1
XQSN15 fsn bias esn vss npn13G2 Nx=1
XQSN16 fsn bias esn vss npn13G2 Nx=1
XQSN17 fsn bias esn vss npn13G2 Nx=1
XQSN18 fsn bias esn vss npn13G2 Nx=1
XQSN19 fsn bias esn vss npn13G2 Nx=1
XQSN20 fsn bias esn vss npn13G2 Nx=1
XQSN21 fsn bias esn vss npn13G2 Nx=1
XQSN22 fsn bias esn vss npn13G2 Nx=1
XQSN23 fsn bias esn vss npn13G2 Nx=1
XQSN24 fsn bias esn vss npn13G2 Nx=1
XRSN esn vss vss rppd w=62.4u l=4.5u

* sink cascodes
* With every branch at its trickle the pair emitters and the outputs float up to a Vbe below
* vcc, and the sinks under them would see 2 V. These hv nMOS take the cascode gate level, so
* their sources stop near 1.5 V when the current is gone, at either enable edge as while
* disabled. At 2.5 mA, the slow corner, -40 C and 2.375 V they take about 0.1 V (tail) and
* 0.33 V (followers), which leaves the tail sink's base-collector junction forward biased by
* 0.44 V there, against 0.52 V at half this width.
XMHT tail vcasc tsink vss sg13_hv_nmos w=120u l=0.45u ng=12 as=40.8p ad=40.8p ps=256u pd=256u ; wide for the drop, at a common-mode node
XMHP ifp vcasc fsp vss sg13_hv_nmos w=120u l=0.45u ng=12 as=40.8p ad=40.8p ps=256u pd=256u ; its drain adds about 120 fF to the 2 pF load
XMHN ifn vcasc fsn vss sg13_hv_nmos w=120u l=0.45u ng=12 as=40.8p ad=40.8p ps=256u pd=256u ; as XMHP

.ends if_amp
