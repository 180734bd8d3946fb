* cmloop: common-mode loop gain of the OTA through its switched-capacitor CMFB, transfer and hold phases
.param vicm=0.15 kcm=0.5 kv=1 ki=0
.include integrator.inc

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

* transfer phase: phi2 high, Cs in parallel with Cc, C2 from the virtual ground to its reference
xt tip tin txp txn tsp tsn vdd vcm 0 vdd integrator_held
XC2tp tin 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC2tn tip 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tpa txp tin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tpb txp tin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tna txn tip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tnb txn tip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
Cltp txp 0 0.5p
Cltn txn 0 0.5p

* hold phase: phi1 high, Cs charged between vcm and vbc, C2 switched out
xh hip hin hxp hxn hsp hsn vdd vcm vdd 0 integrator_held
XC1hpa hxp hin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hpb hxp hin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hna hxn hip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hnb hxn hip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
Clhp hxp 0 0.5p
Clhn hxn 0 0.5p

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps_loop.spice

* common-mode injection between the outputs and the sense inputs
Vtvp tsp txp dc 0 ac {kv}
Vtvn tsn txn dc 0 ac {kv}
Itip 0 txp dc 0 ac {0.5*ki}
Itin 0 txn dc 0 ac {0.5*ki}
Vhvp hsp hxp dc 0 ac {kv}
Vhvn hsn hxn dc 0 ac {kv}
Ihip 0 hxp dc 0 ac {0.5*ki}
Ihin 0 hxn dc 0 ac {0.5*ki}

.control
* voltage injection
ac dec 20 1k 10g
set vrun = $curplot
let at = 0.5*(v(txp) + v(txn))
let bt = -(i(vtvp) + i(vtvn))
let ah = 0.5*(v(hxp) + v(hxn))
let bh = -(i(vhvp) + i(vhvn))

* current injection
alterparam kv=0
alterparam ki=1
reset
ac dec 20 1k 10g
let ct = 0.5*(v(txp) + v(txn))
let dt = -(i(vtvp) + i(vtvn))
let ch = 0.5*(v(hxp) + v(hxn))
let dh = -(i(vhvp) + i(vhvn))

* loop gain after Tian, from the OTA-side voltage and the current towards the sense inputs in both runs
let at = {$vrun}.at
let bt = {$vrun}.bt
let ah = {$vrun}.ah
let bh = {$vrun}.bh
let tt = (2*(at*dt - bt*ct) - at + dt)/(2*(bt*ct - at*dt) + at - dt + 1)
let th = (2*(ah*dh - bh*ch) - ah + dh)/(2*(bh*ch - ah*dh) + ah - dh + 1)
let tt_db = db(tt)
let th_db = db(th)
let tt_deg = cph(tt)*180/pi
let th_deg = cph(th)*180/pi
wrdata cmloop_transfer.dat tt_db tt_deg
wrdata cmloop_hold.dat th_db th_deg

* crossover and margin of each phase
meas ac ugf_transfer when tt_db=0 fall=1
meas ac ugf_hold when th_db=0 fall=1
meas ac phase_transfer find tt_deg when tt_db=0 fall=1
meas ac phase_hold find th_deg when th_db=0 fall=1
let ugf_transfer_mhz = ugf_transfer*1e-6
let ugf_hold_mhz = ugf_hold*1e-6
let pm_transfer_deg = 180 + phase_transfer
let pm_hold_deg = 180 + phase_hold
if pm_transfer_deg < pm_hold_deg
  let pm_deg = pm_transfer_deg
  let lower_in_hold = 0
  echo "lower margin in the transfer phase"
else
  let pm_deg = pm_hold_deg
  let lower_in_hold = 1
  echo "lower margin in the hold phase"
end
print ugf_transfer_mhz ugf_hold_mhz pm_transfer_deg pm_hold_deg pm_deg lower_in_hold
.endc
.end
