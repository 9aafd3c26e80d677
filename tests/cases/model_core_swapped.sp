* A core whose pair B drives the outputs the same way round as pair A, so no B device matches
.subckt howler_core vcc vss emp emn lobp lobn ifp ifn
X1 quadp lobp emp vss npn13g2 nx=1
X2 quadn lobn emp vss npn13g2 nx=1
X3 quadp lobp emn vss npn13g2 nx=1
X4 quadn lobn emn vss npn13g2 nx=1
.ends
