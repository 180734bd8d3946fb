* stand-in cells with ota_top alone, ota_fold missing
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
