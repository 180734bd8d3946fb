* ota stand-in whose gain falls with the output, more swing on the positive side
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2
+ a0=1e5 vpos=1.0 vneg=0.955 vbias=0.6

* bias level read by the benches, cmc loaded only
Vbc vbc vss {vbias}
Rcmc cmc vbc 1e6

* differential output vpos tanh(a0 vid/vpos) above zero, vneg tanh(a0 vid/vneg) below
Bod od 0 V = v(inp, inn) >= 0 ? {vpos}*tanh({a0}*v(inp, inn)/{vpos}) : {vneg}*tanh({a0}*v(inp, inn)/{vneg})
Bop outp 0 V = v(vcm) + 0.5*v(od)
Bon outn 0 V = v(vcm) - 0.5*v(od)
.ends ota
