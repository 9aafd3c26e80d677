* A flat core as the extraction writes it: numbered instances in lower case
.subckt core vcc vss emp emn lobp lobn ifp ifn
X12 quadn lobn emp vss npn13g2 nx=1
X13 quadp lobp emp vss npn13g2 nx=2
X14 vcc quadp ifp vss npn13g2 nx=1
X15 net1 net2 vss rppd l=4.5u w=15.6u b=0
X16 quadn lobn emp vss npn13g2 nx=1
X17 vss vss vss vss npn13g2 nx=1
X18 quadp lobp emp vss npn13g2 nx=1
.ends
