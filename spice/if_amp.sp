* if_amp: degenerated bipolar pair with emitter-follower outputs
.subckt if_amp vcc vss inp inn ifp ifn tapp tapn ibif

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

* output followers, Nx=4 units for low base-current 1/f noise through the loads
XFPa vcc colp ifp vss npn13G2 Nx=4
XFPb vcc colp ifp vss npn13G2 Nx=4
XFPc vcc colp ifp vss npn13G2 Nx=4
XFPd vcc colp ifp vss npn13G2 Nx=4
XFNa vcc coln ifn vss npn13G2 Nx=4
XFNb vcc coln ifn vss npn13G2 Nx=4
XFNc vcc coln ifn vss npn13G2 Nx=4
XFNd vcc coln ifn vss npn13G2 Nx=4

* reference with beta helper, 100 uA at 50 mV of degeneration
* The collector resistors keep both Vce under 1.6 V.
XRC ibif cref vss rppd w=5.2u l=60u
XQR cref bias eref vss npn13G2 Nx=1
XRR eref vss vss rppd w=12.5u l=24u
XRHC vcc chelp vss rppd w=3.2u l=123u
XQH chelp ibif bias vss npn13G2 Nx=1
XRH bias vss vss rppd w=2u l=169u

* tail and follower sinks, 2.5 mA each at the reference current density
XQTa tail bias et vss npn13G2 Nx=5
XQTb tail bias et vss npn13G2 Nx=5
XQTc tail bias et vss npn13G2 Nx=5
XQTd tail bias et vss npn13G2 Nx=5
XQTe tail bias et vss npn13G2 Nx=5
XRT et vss vss rppd w=62.4u l=4.5u
XQSPa ifp bias esp vss npn13G2 Nx=5
XQSPb ifp bias esp vss npn13G2 Nx=5
XQSPc ifp bias esp vss npn13G2 Nx=5
XQSPd ifp bias esp vss npn13G2 Nx=5
XQSPe ifp bias esp vss npn13G2 Nx=5
XRSP esp vss vss rppd w=62.4u l=4.5u
XQSNa ifn bias esn vss npn13G2 Nx=5
XQSNb ifn bias esn vss npn13G2 Nx=5
XQSNc ifn bias esn vss npn13G2 Nx=5
XQSNd ifn bias esn vss npn13G2 Nx=5
XQSNe ifn bias esn vss npn13G2 Nx=5
XRSN esn vss vss rppd w=62.4u l=4.5u

* wire estimates
CWcp colp vss 5f
CWcn coln vss 5f
CWop ifp vss 10f
CWon ifn vss 10f
.ends if_amp
