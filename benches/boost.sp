* boost: each booster's open-loop gain and unity-gain frequency into the cascodes that it drives
.param vicm=0.15 kcm=0.5 kn=1 kp=0
.include ../netlist/ota_parts.spice

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

.include boost_amp.inc

* Gains: each booster's inputs follow its sensed nodes through 1 GH at DC and take the stimulus through 1 F,
* so its local loop is open at every frequency of the sweep
xa afp afn aqp aqn abn_p abn_n abp_p abp_n abnc abpc aqref abp abn vdd vcm boost_amp
xan asnp asnn abn_p abn_n abnc abpc abp abn vdd 0 ota_boostn
Lanp afp asnp 1G
Lann afn asnn 1G
Canp asnp anp 1
Cann asnn ann 1
Vanp anp 0 dc 0 ac {0.5*kn}
Vann ann 0 dc 0 ac {0.5*kn} 180
xap aspp aspn abp_p abp_n abpc abnc aqref abp abn vdd 0 ota_boostp
Lapp aqp aspp 1G
Lapn aqn aspn 1G
Capp aspp app 1
Capn aspn apn 1
Vapp app 0 dc 0 ac {0.5*kp}
Vapn apn 0 dc 0 ac {0.5*kp} 180

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps_boost.spice

* A damaged booster can leave the direct Newton iteration of the operating point without convergence or on a
* point with the other booster dead, where gmin stepping from the start finds the point that the circuit has
.options noopiter

.control
ac dec 20 1 10g
set vrun = $curplot
let gn = v(abn_p) - v(abn_n)

* booster P's stimulus
alterparam kn=0
alterparam kp=1
reset
ac dec 20 1 10g
let gp = v(abp_p) - v(abp_n)

* Each crossover is read as a value at the crossing, so that a crossing that a damaged booster never reaches
* leaves that figure alone unprinted
let fmhz = frequency*1e-6
let gn = {$vrun}.gn
let gn_db = db(gn)
let gp_db = db(gp)
wrdata boost_gain.dat gn_db gp_db
meas ac gain_n_db find gn_db at=1
meas ac gain_p_db find gp_db at=1
meas ac ugf_n_mhz find fmhz when gn_db=0 fall=1
meas ac ugf_p_mhz find fmhz when gp_db=0 fall=1
.endc
.end
