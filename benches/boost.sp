* boost: each booster's open-loop gain and unity-gain frequency into its cascodes, and its common-mode loop margin
.param vicm=0.15 kcm=0.5 kn=1 kp=0 kv=1 ki=0
.include ../netlist/ota_parts.spice

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

* The amplifier from its cells around two boosters given from outside: a DC servo on the differential input holds
* the outputs apart by zero and the CMFB's equilibrium holds cmc, both through 1 GH, which is open at the frequencies
* of the booster loops
.subckt boost_amp fp fn qp qn bn_p bn_n bp_p bp_n vbnc vbpc vqref vbp vbn vdd vcm
xcore inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd 0 ota_core
xbias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd 0 ota_bias
xload outp outn 0 ota_load
Clp outp 0 0.5p
Cln outn 0 0.5p
Berr err 0 V = v(outp) - v(outn)
Lsv err srv 1G
Csv srv 0 1
Bip ipd 0 V = {vicm} - 0.5*v(srv)
Bin ind 0 V = {vicm} + 0.5*v(srv)
Lip ipd inp 1G
Lin ind inn 1G
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(vbc)
Lcm cmh cmc 1G
.ends boost_amp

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
.include ../netlist/ota_clamps_boost.spice

.control
* booster N's stimulus and the voltage injection
ac dec 20 1 10g
set vrun = $curplot
let gn = v(abn_p) - v(abn_n)
let an = v(bcmb)
let bn = -i(vbv)
let ap = v(ccmb)
let bp = -i(vcv)

* booster P's stimulus and the current injection
alterparam kn=0
alterparam kp=1
alterparam kv=0
alterparam ki=1
reset
ac dec 20 1 10g
let gp = v(abp_p) - v(abp_n)
let cn = v(bcmb)
let dn = -i(vbv)
let cp = v(ccmb)
let dp = -i(vcv)

* gains and crossovers
let gn = {$vrun}.gn
let gn_db = db(gn)
let gp_db = db(gp)
wrdata boost_gain.dat gn_db gp_db
meas ac gain_n_db find gn_db at=1
meas ac gain_p_db find gp_db at=1
meas ac ugf_n when gn_db=0 fall=1
meas ac ugf_p when gp_db=0 fall=1
let ugf_n_mhz = ugf_n*1e-6
let ugf_p_mhz = ugf_p*1e-6

* common-mode loop gains after Tian, as in the loop bench
let an = {$vrun}.an
let bn = {$vrun}.bn
let ap = {$vrun}.ap
let bp = {$vrun}.bp
let tn = (2*(an*dn - bn*cn) - an + dn)/(2*(bn*cn - an*dn) + an - dn + 1)
let tp = (2*(ap*dp - bp*cp) - ap + dp)/(2*(bp*cp - ap*dp) + ap - dp + 1)
let tn_db = db(tn)
let tp_db = db(tp)
let tn_deg = ph(tn)*180/pi
let tp_deg = ph(tp)*180/pi
wrdata boost_cm.dat tn_db tn_deg tp_db tp_deg
meas ac cm_ugf_n when tn_db=0 fall=1
meas ac cm_ugf_p when tp_db=0 fall=1
meas ac cm_phase_n find tn_deg when tn_db=0 fall=1
meas ac cm_phase_p find tp_deg when tp_db=0 fall=1
let cm_ugf_n_mhz = cm_ugf_n*1e-6
let cm_ugf_p_mhz = cm_ugf_p*1e-6
* The phase is taken wrapped, because the 1 GH holds resonate with the gates far below the crossover and can
* throw an unwrapped phase by a whole turn
let cm_pm_n_deg = 180 + cm_phase_n
let cm_pm_p_deg = 180 + cm_phase_p
if cm_pm_n_deg > 180
  let cm_pm_n_deg = cm_pm_n_deg - 360
end
if cm_pm_p_deg > 180
  let cm_pm_p_deg = cm_pm_p_deg - 360
end
print gain_n_db gain_p_db ugf_n_mhz ugf_p_mhz cm_ugf_n_mhz cm_ugf_p_mhz cm_pm_n_deg cm_pm_p_deg
.endc
.end
