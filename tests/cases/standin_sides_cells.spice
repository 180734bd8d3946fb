* stand-in cells for the sides command: ota_fold and ota_top written as Magic extracts them, with wiring
* resistors between the supply pieces, around a linear stand-in of the rest of the OTA

.subckt ota_fold fp fn outp outn bn_p bn_n vbnf cmc vss
* supply wiring
Rw0 vss vss__label3xt2 2.0
Rw1 vss__label3xt2 vss__label3xt7 1.5
Rw2 vss vss__w_n410_n220t1 1.0
Rw3 vss__w_n410_n220t1 vss__w_n410_n220t4 3.0
Rw4 vss vss__label3xt9 0.5
* source wiring
Rw5 sfp__a1 sfp__a2 0.8
Rw6 sfn__b1 sfn__b2 0.8
* main sources and their resistors, the second of each side written end first
X0 sfp__a1 vss__label3xt2 vss__label3xt2 sky130_fd_pr__res_high_po_1p41 l=23.12
X1 vss__label3xt7 sfp__a2 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X2 sfn__b1 vss__w_n410_n220t1 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X3 vss__w_n410_n220t4
+ sfn__b2 vss__label3xt9 sky130_fd_pr__res_high_po_1p41 l=23.12
X4 fp__label1xt1 vbnf__label4xt1 sfp__a1 vss__label3xt2 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=4
X5 sfn__b2 vbnf__label4xt2 fn__label0xt3 vss__label3xt9 sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=4
* cmc-steered sources
X6 scp__c1 vss__label3xt9 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X7 vss scn__d1 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X8 fp__label1xt2 cmc__label6xt1 scp__c1 vss sky130_fd_pr__nfet_01v8 w=5 l=4
X9 fn__label0xt4 cmc__label6xt2 scn__d1 vss sky130_fd_pr__nfet_01v8 w=5 l=4
* net pieces
Rw7 fp fp__label1xt1 1.0
Rw8 fp fp__label1xt2 1.0
Rw9 fn fn__label0xt3 1.0
Rw10 fn fn__label0xt4 1.0
Rw11 vbnf vbnf__label4xt1 1.0
Rw12 vbnf vbnf__label4xt2 1.0
Rw13 cmc cmc__label6xt1 1.0
Rw14 cmc cmc__label6xt2 1.0
Cw0 sfp__a1 vss__label3xt2 1.2e-15
Cw1 sfn__b1 vss__w_n410_n220t1 1.2e-15
.ends ota_fold

.subckt ota_top qp qn outp outn bp_p bp_n vbpt vdd vss
* supply wiring
Rw0 vdd vdd__label5xt1 1.0
Rw1 vdd vdd__label5xt2 2.5
* sources and their resistors
X0 vdd__label5xt1 stp__e1 vss sky130_fd_pr__res_high_po_1p41 l=28.35
X1 vdd stp__e1 vss sky130_fd_pr__res_high_po_1p41 l=28.35
X2 vdd__label5xt2 stn__f1 vss sky130_fd_pr__res_high_po_1p41 l=28.35
X3 stn__f1 vdd vss sky130_fd_pr__res_high_po_1p41 l=28.35
X4 qp__label1xt1 vbpt__label4xt1 stp__e1 vdd__label5xt1 sky130_fd_pr__pfet_01v8 w=5 l=2
X5 stn__f1 vbpt__label4xt2 qn__label2xt1 vdd__label5xt2 sky130_fd_pr__pfet_01v8 w=5 l=2
Rw2 qp qp__label1xt1 1.0
Rw3 qn qn__label2xt1 1.0
Rw4 vbpt vbpt__label4xt1 1.0
Rw5 vbpt vbpt__label4xt2 1.0
.ends ota_top

* the rest of the OTA: outputs that follow the input difference, loads on the folding and cascode nets
.subckt ota_core inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss
xfold fp fn outp outn bn_p bn_n vbnf cmc vss ota_fold
xtop qp qn outp outn bp_p bp_n vbpt vdd vss ota_top
Vcmo cmo vss 0.9
Eop outp cmo inp inn 5
Eon outn cmo inn inp 5
Rfp vdd fp 2k
Rfn vdd fn 2k
Rqp qp vss 2k
Rqn qn vss 2k
.ends ota_core

.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2
xcore inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss ota_core
Vbnf vbnf vss 0.7
Vbpt vbpt vss 1.1
Vbc vbc vss 0.7
Vbnp bn_p vss 1.0
Vbnn bn_n vss 1.0
Vbpp bp_p vss 0.8
Vbpn bp_n vss 0.8
Vvbp vbp vss 1.0
.ends ota
