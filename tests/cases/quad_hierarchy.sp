* A core in two levels, as the schematic netlist has it: HBTs inside a mixer whose ports are
* renamed on the way down, inside another block, and in the core itself; one line continued.
.subckt mixer vcc vss emp emn bp bn outp outn
XA1 outp bp emp vss npn13G2 Nx=1
XA2 outn bn emp vss npn13G2
+ Nx=1
XB1 outp bn emn vss npn13G2 Nx=1 ; a comment after the unit
XT tail bias vss vss npn13G2 Nx=4
.ends mixer
.subckt amp vcc vss inp inn outp outn
XP outp inp e vss npn13G2 Nx=8
.ends amp
.subckt core vcc vss emp emn lobp lobn ifp ifn
Xmix vcc vss emp emn lobp lobn quadp quadn mixer
Xif vcc vss quadp quadn ifp ifn amp
Xlone vcc lobp vss vss npn13G2 Nx=1
.ends core
