* balun: stacked transformer, primary p1 to p2, secondary split at its centre tap
.subckt balun p1 p2 s1 s2 cta ctb lp=200p ls=70p k=0.75 kss=0.5 q=12

* windings, series loss for Q at 61 GHz
* Each secondary half also carries its quad pair's 4 mA DC, about 9 mV across its loss.
Lp p1 mp {lp}
Rp mp p2 {6.283185*61e9*lp/q}
Ls1 s1 ms1 {ls}
Rs1 ms1 cta {6.283185*61e9*ls/q}
Ls2 ctb ms2 {ls}
Rs2 ms2 s2 {6.283185*61e9*ls/q}

* coupling
* The two secondary halves are one winding, so they couple to each other as well.
Kps1 Lp Ls1 {k}
Kps2 Lp Ls2 {k}
Kss Ls1 Ls2 {kss}

* interwinding capacitance, 20 fF estimate for the stacked overlap
Cw1 p1 s1 10f
Cw2 p2 s2 10f

* centre-tap split
* 1.35 pF is about 2 ohm at 61 GHz and keeps the two tails apart at DC.
Xct cta ctb cap_cmim w=30u l=30u
.ends balun
