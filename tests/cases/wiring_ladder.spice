* ota_input, a hand network in the form that the sign-off extracts
.subckt ota_input inp inn fp fn vbp vdd vss
X0 cs__t1 vbp__g1 vdd__s1 vdd__b1 sky130_fd_pr__pfet_01v8 ad=2.96 pd=16.37 as=2.96 ps=16.37 w=16 l=2
X1 vdd__s2 vbp__g1 cs__t1 vdd__b1 sky130_fd_pr__pfet_01v8 ad=2.96 pd=16.37 as=2.96 ps=16.37 w=16 l=2
X2 vdd__s2 vdd__s2 vdd__s2 vdd__b1 sky130_fd_pr__pfet_01v8 ad=2.96 pd=16.37 as=2.96 ps=16.37 w=16 l=2
X3 fp inn cs__p1 cs__w1 sky130_fd_pr__pfet_01v8 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=1
X4 cs__p2 inp fn cs__w2 sky130_fd_pr__pfet_01v8 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=1
X5 cs__p2 cs__p2 cs__p2 cs__w2 sky130_fd_pr__pfet_01v8 ad=0.925 pd=5.37 as=0.925 ps=5.37 w=5 l=1
Rw0 vdd vdd__s1 10
Rw1 vdd__s1 vdd__s2 4
Rw2 vdd vdd__b1 1
Rw3 cs__t1 cs__p1 6
Rw4 cs__t1 cs__p2 6
Rw5 cs__p1 cs__w1 1e+09
Rw6 cs__p2 cs__w2 1e+09
Rw7 inp inp__x1 5
Rw8 vbp vbp__g1 20
Cw0 cs__t1 vss 1e-15
Cw1 fp fn 2e-16
Rfloat0 inp__x1 0 1e15
.ends ota_input
