* swing: incremental differential gain of the OTA against its differential output
.param vicm=0.15 kcm=0.5

* supply, references and clocks held in phase 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 {vdd}
Vp2 phi2 0 0

* AC source and DC servo, which holds the differential output at the level of tgt through 1 GH
Vtgt tgt 0 0
Vac acs 0 dc 0 ac 1
Berr err 0 V = v(outp) - v(outn) - v(tgt)
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = {vicm} + 0.5*(v(acs) - v(srv))
Binn inn 0 V = {vicm} - 0.5*(v(acs) - v(srv))

* CMFB equilibrium held at cmc through 1 GH
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota
Cl1 outp 0 0.5p
Cl2 outn 0 0.5p

.control
* step the output outwards from zero in 20 mV steps on each side, until the gain is under
* 80 dB and the step is past 0.8 V, with every step written to swing.dat
shell rm -f swing.dat
set appendwrite
set wr_singlescale
setplot new
set work = $curplot
let limit_db = 80
foreach sense 1 -1
  let n = 0
  let last = 0
  let below = 0
  while n < 80
    let target = $sense*n*0.02
    set level = "$&target"
    alter vtgt = $level
    ac lin 1 1 1
    set point = $curplot
    let vod = $level
    let gain = db(v(outp) - v(outn))
    wrdata swing.dat vod gain
    setplot $work
    let gain = {$point}.gain
    destroy $point
    if abs(target - 0.8) < 1e-6
      let gain_pos = gain
    end
    if abs(target + 0.8) < 1e-6
      let gain_neg = gain
    end
    if gain < limit_db
      let below = 1
    end
    if below = 0
      let last = target
    end
    if below = 1 & n >= 40
      break
    end
    let n = n + 1
  end
  if $sense = 1
    let edge_pos = last
  else
    let edge_neg = last
  end
end

* span of the steps at or above 80 dB, and the lower gain at the two 0.8 V edges
let swing_vpp = edge_pos - edge_neg
if gain_pos < gain_neg
  let gain_edge_db = gain_pos
else
  let gain_edge_db = gain_neg
end
print edge_pos edge_neg swing_vpp gain_pos gain_neg gain_edge_db
.endc
.end
