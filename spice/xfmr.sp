* Lumped transformer, centre-tapped primary and secondary
* Each half-winding is an inductor with the series loss that gives q at f0.
* The halves of one winding are not coupled to each other, so the
* common-mode inductance is a quarter of the differential one.
.subckt xfmr p1 p2 ct1 s1 s2 ct2 lp=400p ls=400p k=0.7 q=10 f0=28e9
Lp1 p1 p1r {lp/2}
Rp1 p1r ct1 {6.2832*f0*lp/2/q}
Lp2 ct1 p2r {lp/2}
Rp2 p2r p2 {6.2832*f0*lp/2/q}
Ls1 s1 s1r {ls/2}
Rs1 s1r ct2 {6.2832*f0*ls/2/q}
Ls2 ct2 s2r {ls/2}
Rs2 s2r s2 {6.2832*f0*ls/2/q}
K1 Lp1 Ls1 {k}
K2 Lp2 Ls2 {k}
.ends xfmr

* INTERSTAGE
* Loosely coupled, so the quad collectors and the gain stage's sources form two
* over-coupled resonators with a double-humped response over the band.
.subckt interstage p1 p2 ct1 s1 s2 ct2
xwinding p1 p2 ct1 s1 s2 ct2 xfmr lp=520p ls=196p k=0.34
.ends interstage

* OUTPUT TRANSFORMER
* Coupled tightly and tuned apart from the interstage, higher in the band.
.subckt output_transformer p1 p2 ct1 s1 s2 ct2
xwinding p1 p2 ct1 s1 s2 ct2 xfmr lp=540p ls=92p k=0.85
.ends output_transformer
