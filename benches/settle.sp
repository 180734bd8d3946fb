* settle: a 0.5 V charge packet up and one down in the integrator of Fig. 1, settling time and settling error
.param vicm=0.15 kcm=0.5 tper=704n treset={4*tper+150n} vref=0.8 vbot=0.9
.include clocked.inc

* supply, references and the bottom plates' common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vicm vicmn 0 {vicm}
Vrp vrefp 0 {vbot + vref/2}
Vrn vrefn 0 {vbot - vref/2}

* Three steps from the reset: -0.25 V (input 0.3 V, decision +1), +0.5 V (0.2 V, -1) and -0.5 V (-0.2 V, +1),
* each input set in the transfer phase before its sampling phase and each decision in the sampling phase
Vvin vin 0 pwl(0 0.3 {4*tper+500n} 0.3 {4*tper+501n} 0.2 {5*tper+500n} 0.2 {5*tper+501n} -0.2)
Binp vinp 0 V = {vbot} + 0.5*v(vin)
Binn vinn 0 V = {vbot} - 0.5*v(vin)
Vdc dc 0 pwl(0 1 {5*tper+180n} 1 {5*tper+181n} 0 {6*tper+180n} 0 {6*tper+181n} 1)
Bd d 0 V = v(vdd)*v(dc)
Bdb db 0 V = v(vdd) - v(d)

* integrator: side p samples vinp and feeds outp back to inn, side n the other way
xclk phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab rst rstb vdd clocks
xp vinp vrefp vrefn vgn outp vicmn d db phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vdd side
xn vinn vrefn vrefp vgp outn vicmn d db phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vdd side
xdut vdd vss vgp vgn outp outn outp outn vcm phi1 phi2 ota
Cl1 outp 0 0.5p
Cl2 outn 0 0.5p

* reset: the outputs together and both inputs on vicm, so the state starts at zero
xr1 outp outn rst rstb vdd 0 tgate
xr2 vgp vicmn rst rstb vdd 0 tgate
xr3 vgn vicmn rst rstb vdd 0 tgate

* cmc starts at the CMFB's equilibrium through 1 GH, which holds it for the operating point alone
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice

.control
tran 1n 5u
let vstate = v(outp) - v(outn)
let vinput = v(vinp) - v(vinn)
let vreference = v(vrefp) - v(vrefn)
wrdata settle.dat vstate v(xdut.fp) v(xdut.fn) v(xdut.bn_p) v(xdut.bn_n) v(xdut.bp_p) v(xdut.bp_n)

* The upward step is the transfer phase of the sixth period (3.52 us), the downward one that of the seventh
* (4.224 us). Each runs from phi2's rise, 353 ns into its period, to the top plate's switch opening at 681 ns;
* its value at 680 ns is the one that it settles to. The charge-conservation value is the state held before the
* step plus C2/C1 (1/2) of the input sampled less the decision times Vref.
meas tran vin_up find vinput at=3.70u
meas tran vin_down find vinput at=4.40u
meas tran vref_v find vreference at=1u
meas tran held_up find vstate at=3.770u
meas tran end_up find vstate at=4.200u
meas tran held_down find vstate at=4.474u
meas tran end_down find vstate at=4.904u
let settle_err_up_mv = (end_up - held_up - 0.5*(vin_up + vref_v))*1e3
let settle_err_down_mv = (end_down - held_down - 0.5*(vin_down - vref_v))*1e3
if abs(settle_err_up_mv) > abs(settle_err_down_mv)
  let settle_err_mv = abs(settle_err_up_mv)
else
  let settle_err_mv = abs(settle_err_down_mv)
end
print settle_err_mv settle_err_up_mv settle_err_down_mv

* Settling time of each step: the last time that the state comes within 0.5 mV of its end value, once it has
* stayed within for the last 20 ns of the phase; a step still outside then prints no figure
let err_up = abs(vstate - end_up)
let err_down = abs(vstate - end_down)
meas tran tail_up max err_up from=4.180u to=4.200u
meas tran tail_down max err_down from=4.884u to=4.904u
if tail_up < 0.5m
  meas tran out_up when err_up=0.5m fall=last from=3.873u to=4.200u
  let settle_up_ns = (out_up - 3.873u)*1e9
  print settle_up_ns
else
  echo "the upward step is still outside 0.5 mV at the end of its transfer phase"
end
if tail_down < 0.5m
  meas tran out_down when err_down=0.5m fall=last from=4.577u to=4.904u
  let settle_down_ns = (out_down - 4.577u)*1e9
  print settle_down_ns
else
  echo "the downward step is still outside 0.5 mV at the end of its transfer phase"
end
if tail_up < 0.5m
  if tail_down < 0.5m
    if settle_up_ns > settle_down_ns
      let settle_ns = settle_up_ns
      echo "the upward step settles slower"
    else
      let settle_ns = settle_down_ns
      echo "the downward step settles slower"
    end
    print settle_ns
  end
end
.endc
.end
