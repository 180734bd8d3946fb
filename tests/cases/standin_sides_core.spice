* stand-in core for the sides command: ota_core flat as Magic extracts it, with the sub-cells' nets named
* xfold_*, xtop_* and xin_*, wiring resistors between the supply pieces, a dummy resistor and the tail
.subckt ota_core inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss
* supply wiring
Rv0 vss vss__a1 1.0
Rv1 vss vss__a2 2.0
Rd0 vdd vdd__b1 1.0
Rd1 vdd vdd__b2 1.5
Rd2 vdd vdd__b3 3.0
* folding resistors and sources, main and cmc-steered
X0 xfold_sfp__c1 vss__a1 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X1 xfold_sfn__c2 vss__a2 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X2 xfold_scp__c3 vss__a1 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X3 vss__a2 xfold_scn__c4 vss sky130_fd_pr__res_high_po_1p41 l=23.12
X4 fp vbnf xfold_sfp__c1 vss sky130_fd_pr__nfet_01v8 w=5 l=4
X5 fn vbnf xfold_sfn__c2 vss sky130_fd_pr__nfet_01v8 w=5 l=4
X6 fp cmc xfold_scp__c3 vss sky130_fd_pr__nfet_01v8 w=5 l=4
X7 fn cmc xfold_scn__c4 vss sky130_fd_pr__nfet_01v8 w=5 l=4
* top resistors and sources
X8 vdd__b1 xtop_stp__d1 vss sky130_fd_pr__res_high_po_1p41 l=28.35
X9 xtop_stn__d2 vdd__b2 vss sky130_fd_pr__res_high_po_1p41 l=28.35
X10 qp vbpt xtop_stp__d1 vdd__b1 sky130_fd_pr__pfet_01v8 w=5 l=2
X11 qn vbpt xtop_stn__d2 vdd__b2 sky130_fd_pr__pfet_01v8 w=5 l=2
* tail, written source first, and the input pair
X12 vdd__b3 vbp xin_cs__e1 vdd__b3 sky130_fd_pr__pfet_01v8 w=16 l=2
X13 fn inp xin_cs__e1 xin_cs__e1 sky130_fd_pr__pfet_01v8 w=5 l=1
X14 fp inn xin_cs__e1 xin_cs__e1 sky130_fd_pr__pfet_01v8 w=5 l=1
* a dummy resistor with both ends on vss
X15 vss__a1 vss__a2 vss sky130_fd_pr__res_high_po_1p41 l=23.12
.ends ota_core
