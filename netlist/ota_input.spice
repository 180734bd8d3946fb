* placeholder, replaced by reiterativesizer render
.subckt ota_input inp inn fp fn vbp vdd vss
XMT cs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=16
XMA fn inp cs cs sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=16
XMB fp inn cs cs sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=16
.ends
