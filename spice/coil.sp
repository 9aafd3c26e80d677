* coil: lumped spiral, L with the series loss for its Q at 61 GHz
.subckt coil a b l=100p q=15
L1 a m {l}
* series loss for Q at 61 GHz
R1 m b {6.283185*61e9*l/q}
.ends coil
