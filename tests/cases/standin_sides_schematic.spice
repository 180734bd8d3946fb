* stand-in schematic of ota_fold and ota_top: the supply ends are the ports themselves

.subckt ota_fold fp fn outp outn bn_p bn_n vbnf cmc vss
XMFP fp vbnf sfp vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=2 mult=2
XMFN fn vbnf sfn vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=2 mult=2
XRFP_0 sfp vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
XRFP_1 sfp vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
XRFN_0 sfn vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
XRFN_1 sfn vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
XMFCP fp cmc scp vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=1 mult=1
XMFCN fn cmc scn vss sky130_fd_pr__nfet_01v8 w=5 l=4 m=1 mult=1
XRFCP scp vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
XRFCN scn vss vss sky130_fd_pr__res_high_po_1p41 l=23.12 mult=1
.ends ota_fold

.subckt ota_top qp qn outp outn bp_p bp_n vbpt vdd vss
XRTP_0 vdd stp vss sky130_fd_pr__res_high_po_1p41 l=28.35 mult=1
XRTP_1 vdd stp vss sky130_fd_pr__res_high_po_1p41 l=28.35 mult=1
XRTN_0 vdd stn vss sky130_fd_pr__res_high_po_1p41 l=28.35 mult=1
XRTN_1 vdd stn vss sky130_fd_pr__res_high_po_1p41 l=28.35 mult=1
XMTP qp vbpt stp vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 mult=2
XMTN qn vbpt stn vdd sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 mult=2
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
.ends ota
