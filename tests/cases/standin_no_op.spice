* ota stand-in without an operating point
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2

* bias level read by the benches, cmc loaded only
Vbc vbc vss 0.6
Rcmc cmc vbc 1e6

* ideal differential gain
Eop outp vcm inp inn 5e3
Eon outn vcm inn inp 5e3

* node whose DC equation v = v*v + 1 has no real root
Bx 0 x I = 1e-3*(v(x)*v(x) + 1)
Rx x 0 1e3
.ends ota
