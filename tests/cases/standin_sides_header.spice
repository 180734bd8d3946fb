* stand-in model header for the sides command: linear resistors and piecewise-linear transistors under the kit's names
.param vdd=1.8
.temp 27
.subckt sky130_fd_pr__res_high_po_1p41 r0 r1 sub l=1
R1 r0 r1 {l*250}
.ends
* Each transistor carries 1 mA/V over a 0.4 V threshold from either end, so drain and source may be swapped
* as Magic writes them
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
B1 d s I = 1m*(max(v(g, s) - 0.4, 0) - max(v(g, d) - 0.4, 0))
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
B1 s d I = 1m*(max(v(s, g) - 0.4, 0) - max(v(d, g) - 0.4, 0))
.ends
