* boostcm: the margin of each booster's own common-mode loop, in place in the amplifier
.param vicm=0.15 kcm=0.5 kv=1 ki=0
.include ../netlist/ota_parts.spice

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

.include boost_amp.inc

* Common-mode loop of booster N in place, broken between its diode (cmb) and its steered devices' gates (cmg)
xb bfp bfn bqp bqn bbn_p bbn_n bbp_p bbp_n bbnc bbpc bqref bbp bbn vdd vcm boost_amp
xbn bfp bfn bbn_p bbn_n bbnc bbpc bbp bbn vdd 0 bcmb bcmg ota_boostn_cm
xbp bqp bqn bbp_p bbp_n bbpc bbnc bqref bbp bbn vdd 0 ota_boostp
Vbv bcmg bcmb dc 0 ac {kv}
Ibi 0 bcmb dc 0 ac {ki}

* Common-mode loop of booster P in place, broken the same way
xc cfp cfn cqp cqn cbn_p cbn_n cbp_p cbp_n cbnc cbpc cqref cbp cbn vdd vcm boost_amp
xcn cfp cfn cbn_p cbn_n cbnc cbpc cbp cbn vdd 0 ota_boostn
xcp cqp cqn cbp_p cbp_n cbpc cbnc cqref cbp cbn vdd 0 ccmb ccmg ota_boostp_cm
Vcv ccmg ccmb dc 0 ac {kv}
Ici 0 ccmb dc 0 ac {ki}

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps_boostcm.spice

* A damaged booster can leave the direct Newton iteration of the operating point without convergence or on a
* point with the other booster dead, where gmin stepping from the start finds the point that the circuit has
.options noopiter

.control
* voltage injection
ac dec 20 1 10g
set vrun = $curplot
let an = v(bcmb)
let bn = -i(vbv)
let ap = v(ccmb)
let bp = -i(vcv)

* current injection
alterparam kv=0
alterparam ki=1
reset
ac dec 20 1 10g
let cn = v(bcmb)
let dn = -i(vbv)
let cp = v(ccmb)
let dp = -i(vcv)

* Loop gains after Tian, as in the loop bench, with the margin at every frequency from the phase wrapped into one
* turn, because the 1 GH holds resonate with the gates far below the crossover and can throw an unwrapped phase by
* 360 degrees. Each figure is read as a value at the crossing, so that a loop that never crosses leaves only its
* own figures unprinted.
let fmhz = frequency*1e-6
let an = {$vrun}.an
let bn = {$vrun}.bn
let ap = {$vrun}.ap
let bp = {$vrun}.bp
let tn = (2*(an*dn - bn*cn) - an + dn)/(2*(bn*cn - an*dn) + an - dn + 1)
let tp = (2*(ap*dp - bp*cp) - ap + dp)/(2*(bp*cp - ap*dp) + ap - dp + 1)
let tn_db = db(tn)
let tp_db = db(tp)
let tn_margin = 180 + ph(tn)*180/pi
let tp_margin = 180 + ph(tp)*180/pi
let tn_margin = tn_margin - 360*(tn_margin gt 180)
let tp_margin = tp_margin - 360*(tp_margin gt 180)
wrdata boostcm.dat tn_db tn_margin tp_db tp_margin
meas ac cm_ugf_n_mhz find fmhz when tn_db=0 fall=1
meas ac cm_ugf_p_mhz find fmhz when tp_db=0 fall=1
meas ac cm_pm_n_deg find tn_margin when tn_db=0 fall=1
meas ac cm_pm_p_deg find tp_margin when tp_db=0 fall=1
.endc
.end
