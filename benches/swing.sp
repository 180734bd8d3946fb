* swing: incremental differential gain of the OTA against its differential output
.param vicm=0.15 kcm=0.5

* the servo holds the input to microvolts, so the node tolerance must be far finer than that
.options vntol=1e-9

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

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice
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
let broken = 0
foreach sense 1 -1
  let n = 0
  let edge = 0
  let below = 0
  let at_edge = 0
  let edge_gain = 0
  while n < 80 & broken = 0
    let target = $sense*n*0.02
    set level = "$&target"
    alter vtgt = $level
    let failed = 1
    op
    set dcpoint = $curplot
    let dc_done = v(outp) - v(outp)
    let reached = abs(v(outp) - v(outn) - $level) lt 1e-3
    ac lin 1 1 1
    set acpoint = $curplot
    let ac_done = frequency - frequency
    let vod = $level
    let gain = db(v(outp) - v(outn))

    * a failed analysis leaves no flag in a plot of its own, so failed stays 1
    setplot $work
    let failed = {$dcpoint}.dc_done + {$acpoint}.ac_done
    if failed = 1
      let broken = 1
      break
    end
    setplot $acpoint
    wrdata swing.dat vod gain
    setplot $work
    let gain = {$acpoint}.gain
    let reached = {$dcpoint}.reached
    destroy $dcpoint $acpoint

    * a step whose operating point missed its target ends this side
    if reached = 0
      echo "the output did not reach $level V"
      let below = 1
      break
    end
    if abs(abs(target) - 0.8) < 1e-6
      let at_edge = 1
      let edge_gain = gain
    end

    * the edge lies between the last step at or above 80 dB and the first one under it
    if gain < limit_db
      if below = 0 & n > 0
        let edge = target - $sense*0.02 + $sense*0.02*(gain_last - limit_db)/(gain_last - gain)
      end
      let below = 1
    end
    if below = 0
      let edge = target
    end
    let gain_last = gain
    if below = 1 & n >= 40
      break
    end
    let n = n + 1
  end
  if $sense = 1
    let edge_pos = edge
    let have_pos = at_edge
    let gain_pos = edge_gain
  else
    let edge_neg = edge
    let have_neg = at_edge
    let gain_neg = edge_gain
  end
end

* span between the two 80 dB edges, and the lower gain at the two 0.8 V edges
if broken = 1
  echo "an analysis failed, so the bench gives no figure"
else
  let swing_vpp = edge_pos - edge_neg
  print edge_pos edge_neg swing_vpp
  if have_pos = 1 & have_neg = 1
    if gain_pos < gain_neg
      let gain_edge_db = gain_pos
    else
      let gain_edge_db = gain_neg
    end
    print gain_pos gain_neg gain_edge_db
  else
    echo "the output did not reach 0.8 V on both sides, so gain_edge_db is not measured"
  end
end
.endc
.end
