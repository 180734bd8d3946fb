* ota stand-in for the clocked benches: one transconductance stage into a resistance at each output, outputs
* about vcm; gmr scales the transconductance while the input difference is negative
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2 gm=1e-3 ro=1e10 cin=1e-12 gmr=1

* input capacitance
Cinp inp 0 {cin}
Cinn inn 0 {cin}

* output stage, the transconductance smoothly gmr times as large below zero input
Bp vcm outp I = 0.5*{gm}*v(inp, inn)*(0.5*(1 + {gmr}) + 0.5*(1 - {gmr})*tanh(1e4*v(inp, inn)))
Bn outn vcm I = 0.5*{gm}*v(inp, inn)*(0.5*(1 + {gmr}) + 0.5*(1 - {gmr})*tanh(1e4*v(inp, inn)))
Rop outp vcm {ro}
Ron outn vcm {ro}

* bias level and nets that the benches read
Vbc vbc vss 0.6
Ccmc cmc 0 1p
Rfp fp vss 1meg
Rfn fn vss 1meg
Rbnp bn_p vss 1meg
Rbnn bn_n vss 1meg
Rbpp bp_p vss 1meg
Rbpn bp_n vss 1meg
.ends ota
