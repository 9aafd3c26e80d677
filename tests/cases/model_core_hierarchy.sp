* The core in two levels, as the schematic has it, with the mixer's ports renamed
.subckt mixer vcc vss emp emn lobp lobn outp outn mid
XA1 outp lobp emp vss npn13G2 Nx=1
XA2 outn lobn emp vss npn13G2
+ Nx=1
XB1 outp lobn emn vss npn13G2 Nx=1
XB2 outn lobp emn vss npn13G2 Nx=1
.ends mixer
.subckt howler_core vcc vss emp emn lobp lobn ifp ifn qmid
Xmix vcc vss emp emn lobp lobn quadp quadn qmid mixer
XF vcc quadp ifp vss npn13G2 Nx=1
.ends howler_core
