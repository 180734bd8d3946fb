* ota stand-in with the lower differential margin in the hold phase
.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2
+ gm1_transfer=1e-3 gm1_hold=1e-3 ra=1e4 ca=3e-13 gm2=3.5e-5 ro=1e6 co=2e-13 cin=2e-13
+ cc=1e-13 ccm=3e-13 gmk=1e-4 rk=1e4 ck=7.5e-13 gmo=2.7e-4 vbias=0.6

* bias level read by the benches
Vbc vbc vss {vbias}

* input capacitance
Cinp inp 0 {cin}
Cinn inn 0 {cin}

* first stage, its gm set by phi2
B1p 0 ap I = 0.5*({gm1_hold} + ({gm1_transfer} - {gm1_hold})*v(phi2, vss)/v(vdd, vss))*v(inp, inn)
B1n an 0 I = 0.5*({gm1_hold} + ({gm1_transfer} - {gm1_hold})*v(phi2, vss)/v(vdd, vss))*v(inp, inn)
Rap ap 0 {ra}
Ran an 0 {ra}
Cap ap 0 {ca}
Can an 0 {ca}

* second stage, outputs resting at vcm
G2p 0 outp ap an {0.5*gm2}
G2n outn 0 ap an {0.5*gm2}
Rop outp vcm {ro}
Ron outn vcm {ro}
Cop outp 0 {co}
Con outn 0 {co}

* sense capacitors onto cmc
Ccp cmsp cmc {cc}
Ccn cmsn cmc {cc}
Ccm cmc 0 {ccm}

* common-mode stage, a rise of cmc pulls both outputs down
Gk 0 k cmc vbc {gmk}
Rk k 0 {rk}
Ck k 0 {ck}
Gop outp vcm k 0 {gmo}
Gon outn vcm k 0 {gmo}
.ends ota
