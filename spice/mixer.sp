* mixer: double-balanced switching quad with rppd loads
.subckt mixer vcc vss emp emn lobp lobn outp outn mid

* pair A on emp
* Four Nx=1 units a device carry about 1 mA each when on (fT near 300 GHz) and keep the
* base node near the 75 fF that the LO buffer drives.
XA1a outp lobp emp vss npn13G2 Nx=1
XA1b outp lobp emp vss npn13G2 Nx=1
XA1c outp lobp emp vss npn13G2 Nx=1
XA1d outp lobp emp vss npn13G2 Nx=1
XA2a outn lobn emp vss npn13G2 Nx=1
XA2b outn lobn emp vss npn13G2 Nx=1
XA2c outn lobn emp vss npn13G2 Nx=1
XA2d outn lobn emp vss npn13G2 Nx=1

* pair B on emn
XB1a outp lobn emn vss npn13G2 Nx=1
XB1b outp lobn emn vss npn13G2 Nx=1
XB1c outp lobn emn vss npn13G2 Nx=1
XB1d outp lobn emn vss npn13G2 Nx=1
XB2a outn lobp emn vss npn13G2 Nx=1
XB2b outn lobp emn vss npn13G2 Nx=1
XB2c outn lobp emn vss npn13G2 Nx=1
XB2d outn lobp emn vss npn13G2 Nx=1

* loads
* The common resistor carries the DC of both sides, so each side's own resistor can stay
* small while the collectors still sit 0.7 V below vcc. Noise currents at the collectors
* see only the 40 ohm side resistors differentially, and the IF pair rejects the common
* resistor's own noise as common mode. Sized by area for body 1/f noise.
XRC vcc mid vss rppd w=80u l=21.3u
XRLp mid outp vss rppd w=107u l=16.2u
XRLn mid outn vss rppd w=107u l=16.2u

* LO filter
* The side resistors add less body capacitance than large single loads would, so the MIM
* is 150 fF a side. The low load resistance keeps the collector pole at 2 GHz or above.
XCFp outp vcc cap_cmim w=10u l=10u
XCFn outn vcc cap_cmim w=10u l=10u

.ends mixer
