* ota stand-in whose operating point ends at 0.913 V of differential output, inside its 80 dB edge
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2
+ a0=1e5 vpos=1.0 vneg=1.0 vbias=0.6

* bias level read by the benches, cmc loaded only
Vbc vbc vss {vbias}
Rcmc cmc vbc 1e6

* differential output vpos tanh(a0 vid/vpos)
Bod od 0 V = {vpos}*tanh({a0}*v(inp, inn)/{vpos})
Bop outp 0 V = v(vcm) + 0.5*v(od)
Bon outn 0 V = v(vcm) - 0.5*v(od)

* node whose DC equation v = v*v + 0.3 vod^2 has a real root only for |vod| up to sqrt(1/1.2)
Bx 0 x I = 1e-3*(v(x)*v(x) + 0.3*v(od)*v(od))
Rx x 0 1e3
.ends ota
