* The core as the extraction writes it, two units a quad device and a dummy
.subckt howler_core vcc vss emp emn lobp lobn ifp ifn
X1 quadp lobp emp vss npn13g2 nx=1
X2 quadp lobp emp vss npn13g2 nx=1
X3 quadn lobn emp vss npn13g2 nx=1
X4 quadn lobn emp vss npn13g2 nx=1
X5 quadp lobn emn vss npn13g2 nx=1
X6 quadp lobn emn vss npn13g2 nx=1
X7 quadn lobp emn vss npn13g2 nx=1
X8 quadn lobp emn vss npn13g2 nx=1
X9 vss vss vss vss npn13g2 nx=1
X10 vcc quadp ifp vss npn13g2 nx=1
.ends
