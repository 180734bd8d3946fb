* loop: differential loop gain of the OTA in the integrator network, transfer and hold phases
.param vicm=0.15 kcm=0.5 kv=1 ki=0
.include integrator.inc

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

* transfer phase: phi2 high, C2 from the virtual ground to its reference, C1 in feedback
xt tip tin txp txn typ tyn vdd vcm 0 vdd integrator_held
XC2tp tin 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC2tn tip 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tpa typ tin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tpb typ tin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tna tyn tip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1tnb tyn tip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
Cltp typ 0 0.5p
Cltn tyn 0 0.5p

* hold phase: phi1 high, C2 switched out, C1 alone in feedback
xh hip hin hxp hxn hyp hyn vdd vcm vdd 0 integrator_held
XC1hpa hyp hin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hpb hyp hin sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hna hyn hip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1hnb hyn hip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
Clhp hyp 0 0.5p
Clhn hyn 0 0.5p

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps_loop.spice

* differential injection at the outputs: voltage in series towards the network, current into the OTA side
Vtvp typ txp dc 0 ac {0.5*kv}
Vtvn tyn txn dc 0 ac {0.5*kv} 180
Itip 0 txp dc 0 ac {0.5*ki}
Itin 0 txn dc 0 ac {0.5*ki} 180
Vhvp hyp hxp dc 0 ac {0.5*kv}
Vhvn hyn hxn dc 0 ac {0.5*kv} 180
Ihip 0 hxp dc 0 ac {0.5*ki}
Ihin 0 hxn dc 0 ac {0.5*ki} 180

.control
* voltage injection
ac dec 20 1k 10g
set vrun = $curplot
let at = v(txp) - v(txn)
let bt = i(vtvn) - i(vtvp)
let ah = v(hxp) - v(hxn)
let bh = i(vhvn) - i(vhvp)

* current injection
alterparam kv=0
alterparam ki=1
reset
ac dec 20 1k 10g
let ct = v(txp) - v(txn)
let dt = i(vtvn) - i(vtvp)
let ch = v(hxp) - v(hxn)
let dh = i(vhvn) - i(vhvp)

* loop gain after Tian, from the OTA-side voltage and the current towards the network in both runs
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
wrdata loop_transfer.dat tt_db tt_deg
wrdata loop_hold.dat th_db th_deg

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
