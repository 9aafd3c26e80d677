* mixer: double-balanced switching quad with rppd loads
.subckt mixer vcc vss emp emn lobp lobn outp outn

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
* 180 ohm on 4000 um2 keeps the body 1/f noise near 4.3 nV/rtHz a side at 1 kHz.
* DC enters pin 1 of every DC-carrying rppd in the core.
XRLp vcc outp vss rppd w=76.2u l=52.6u
XRLn vcc outn vss rppd w=76.2u l=52.6u

* LO filter
* The load bodies add about 190 fF, so 30 fF of MIM is enough and the collector pole stays
* above 1.4 GHz at the slow corner and 125 C.
XCFp outp vcc cap_cmim w=4.5u l=4.5u
XCFn outn vcc cap_cmim w=4.5u l=4.5u

* wire estimates
CWep emp vss 4f
CWen emn vss 4f
CWbp lobp vss 5f
CWbn lobn vss 5f
CWop outp vss 10f
CWon outn vss 10f
.ends mixer
