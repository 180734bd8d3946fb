* tail: current and headroom of the input stage's tail
.param vicm=0.15

* supply, inputs at the common mode and folding nets held near their level
Vdd vdd 0 {vdd}
Vss vss 0 0
Vip inp 0 {vicm}
Vin inn 0 {vicm}
Vfp fp 0 0.3
Vfn fn 0 0.3

* tail gate from a bias diode of the tail's own unit at 15 uA, which asks 150 uA of 20 fingers
Iref vbp 0 15u
Xdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=2

xdut inp inn fp fn vbp vdd vss ota_input

.control
op
let tail_ua = (i(vfp) + i(vfn))*1e6
let tail_pct = tail_ua/150*100
let tail_vsd = v(vdd) - v(xdut.cs)
print tail_ua tail_pct tail_vsd
.endc
.end
