* boostloop: the local loop of each booster through the cascode it drives, in the integrator's hold phase
.param vicm=0.15 kcm=0.5 kv=1 ki=0
.include ../netlist/ota_parts.spice

* supply and reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}

* The amplifier from its cells, as ota wires them, with each booster's outputs (bn, bp) on pins apart from the
* cascode gates that they drive (gn, gp). The CMFB is held in phase 1. The servo and the cmc hold are those of the
* loop bench. The top cell's wiring is not in this network.
.subckt boost_held ip in op on bn_p bn_n gn_p gn_n bp_p bp_n gp_p gp_n vdd vcm
xcore ip in op on fp fn qp qn gn_p gn_n gp_p gp_n vbp vbpt vbnf cmc vdd 0 ota_core
xload op on 0 ota_load
xbn fp fn bn_p bn_n vbnc vbpc vbp vbn vdd 0 ota_boostn
xbp qp qn bp_p bp_n vbpc vbnc vqref vbp vbn vdd 0 ota_boostp
xcm op on cmc vcm vbc vdd 0 vdd 0 ota_cmfb
xbias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd 0 ota_bias
Berr err 0 V = v(op) - v(on)
Lsv err srv 1G
Csv srv 0 1
Bip ipd 0 V = {vicm} - 0.5*v(srv)
Bin ind 0 V = {vicm} + 0.5*v(srv)
Lip ipd ip 1G
Lin ind in 1G
Bcm cmh 0 V = 0.5*(v(op) + v(on)) - v(vcm) + v(vbc)
Lcm cmh cmc 1G
.ends boost_held

* hold-phase network of one amplifier: C1 alone in feedback and the comparator's load
.subckt hold_network ip in op on
XC1pa op in sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1pb op in sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1na on ip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1nb on ip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
Clp op 0 0.5p
Cln on 0 0.5p
.ends hold_network

* booster N's loop broken: voltage in series towards the cascode gates, current into the booster's outputs
xn nip nin nop non nbn_p nbn_n ngn_p ngn_n nbp_p nbp_n nbp_p nbp_n vdd vcm boost_held
xnh nip nin nop non hold_network
Vnvp ngn_p nbn_p dc 0 ac {0.5*kv}
Vnvn ngn_n nbn_n dc 0 ac {0.5*kv} 180
Inip 0 nbn_p dc 0 ac {0.5*ki}
Inin 0 nbn_n dc 0 ac {0.5*ki} 180

* booster P's loop broken the same way, in an amplifier of its own
xp pip pin pop pon pbn_p pbn_n pbn_p pbn_n pbp_p pbp_n pgp_p pgp_n vdd vcm boost_held
xph pip pin pop pon hold_network
Vpvp pgp_p pbp_p dc 0 ac {0.5*kv}
Vpvn pgp_n pbp_n dc 0 ac {0.5*kv} 180
Ipip 0 pbp_p dc 0 ac {0.5*ki}
Ipin 0 pbp_n dc 0 ac {0.5*ki} 180

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps_boostloop.spice

.control
* voltage injection
ac dec 20 1k 10g
set vrun = $curplot
let an = v(nbn_p) - v(nbn_n)
let bn = i(vnvn) - i(vnvp)
let ap = v(pbp_p) - v(pbp_n)
let bp = i(vpvn) - i(vpvp)

* current injection
alterparam kv=0
alterparam ki=1
reset
ac dec 20 1k 10g
let cn = v(nbn_p) - v(nbn_n)
let dn = i(vnvn) - i(vnvp)
let cp = v(pbp_p) - v(pbp_n)
let dp = i(vpvn) - i(vpvp)

* loop gains after Tian, as in the loop bench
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
wrdata boostloop.dat tn_db tn_deg tp_db tp_deg

* crossover and margin of each loop, the phase taken wrapped
meas ac ugf_n when tn_db=0 fall=1
meas ac ugf_p when tp_db=0 fall=1
meas ac phase_n find tn_deg when tn_db=0 fall=1
meas ac phase_p find tp_deg when tp_db=0 fall=1
let ugf_n_mhz = ugf_n*1e-6
let ugf_p_mhz = ugf_p*1e-6
let pm_n_deg = 180 + phase_n
let pm_p_deg = 180 + phase_p
if pm_n_deg > 180
  let pm_n_deg = pm_n_deg - 360
end
if pm_p_deg > 180
  let pm_p_deg = pm_p_deg - 360
end
if pm_n_deg < pm_p_deg
  let pm_deg = pm_n_deg
  let lower_in_p = 0
  echo "lower margin in booster N's loop"
else
  let pm_deg = pm_p_deg
  let lower_in_p = 1
  echo "lower margin in booster P's loop"
end
print ugf_n_mhz ugf_p_mhz pm_n_deg pm_p_deg pm_deg lower_in_p
.endc
.end
