* cells of ota as stand-ins for the booster benches: boosters of one pole, cascodes as followers of one pole,
* common-mode loops of two poles
.param an=1000 pan=20e3 fcn=30e6 ap=3000 pap=5e3 fcp=50e6
+ tn=1000 pn1=10e3 pn2=5e6 tp=300 pp1=30e3 pp2=20e6
.param twopi=6.283185307179586

* the core: fixed outputs, each cascode source a follower of its gate with one pole
.subckt ota_core inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss
Cinp inp vss 1p
Cinn inn vss 1p
Ccmc cmc vss 1p
Vop outp vss 0.9
Von outn vss 0.9
Gfp vss xfp bn_p vss 1m
Rfp xfp vss 1k
Cfp xfp vss {1/(twopi*1k*fcn)}
Efp fp vss xfp vss 1
Gfn vss xfn bn_n vss 1m
Rfn xfn vss 1k
Cfn xfn vss {1/(twopi*1k*fcn)}
Efn fn vss xfn vss 1
Gqp vss xqp bp_p vss 1m
Rqp xqp vss 1k
Cqp xqp vss {1/(twopi*1k*fcp)}
Eqp qp vss xqp vss 1
Gqn vss xqn bp_n vss 1m
Rqn xqn vss 1k
Cqn xqn vss {1/(twopi*1k*fcp)}
Eqn qn vss xqn vss 1
.ends ota_core

* bias lines
.subckt ota_bias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd vss
Vbp vbp vss 1.0
Vbn vbn vss 0.6
Vbnf vbnf vss 0.6
Vbpt vbpt vss 1.0
Vbc vbc vss 0.6
Vbnc vbnc vss 0.8
Vbpc vbpc vss 1.0
Vqref vqref vss 1.4
.ends ota_bias

.subckt ota_load outp outn vss
Cp outp vss 1p
Cn outn vss 1p
.ends ota_load

.subckt ota_cmfb sp sn cmc vcm vbc phi1 phi2 vdd vss
Ccp sp cmc 0.2p
Ccn sn cmc 0.2p
.ends ota_cmfb

* boosters: an inverting gain of one pole from the inputs' difference, outputs about ref
.subckt ota_boostn sp sn op on ref lref vbp vbn vdd vss
Gx vss x sp sn 1m
Rx x vss {an*1k}
Cx x vss {1/(twopi*an*1k*pan)}
Eop op ref x vss -0.5
Eon on ref x vss 0.5
.ends ota_boostn

.subckt ota_boostp sp sn op on ref lref qref vbp vbn vdd vss
Gx vss x sp sn 1m
Rx x vss {ap*1k}
Cx x vss {1/(twopi*ap*1k*pap)}
Eop op ref x vss -0.5
Eon on ref x vss 0.5
.ends ota_boostp

* the same boosters with a common-mode loop of two poles between cmg and cmb, which drives it
.subckt ota_boostn_cm sp sn op on ref lref vbp vbn vdd vss cmb cmg
xb sp sn op on ref lref vbp vbn vdd vss ota_boostn
G1 vss k1 cmg vss 1m
R1 k1 vss {tn*100}
C1 k1 vss {1/(twopi*tn*100*pn1)}
G2 cmb vss k1 vss 1m
Rb cmb vss 10k
Cb cmb vss {1/(twopi*10k*pn2)}
.ends ota_boostn_cm

.subckt ota_boostp_cm sp sn op on ref lref qref vbp vbn vdd vss cmb cmg
xb sp sn op on ref lref qref vbp vbn vdd vss ota_boostp
G1 vss k1 cmg vss 1m
R1 k1 vss {tp*100}
C1 k1 vss {1/(twopi*tp*100*pp1)}
G2 cmb vss k1 vss 1m
Rb cmb vss 10k
Cb cmb vss {1/(twopi*10k*pp2)}
.ends ota_boostp_cm
