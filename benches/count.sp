* count: one conversion of 64 counting steps in the integrator of Fig. 1, V_count beside the counting equation
.param vicm=0.15 kcm=0.5 tper=704n treset={4*tper+150n} vref=0.8 vbot=0.9 vin=0
.include clocked.inc

* supply, references and the differential input about the bottom plates' common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vicm vicmn 0 {vicm}
Vinp vinp 0 {vbot + vin/2}
Vinn vinn 0 {vbot - vin/2}
Vrp vrefp 0 {vbot + vref/2}
Vrn vrefn 0 {vbot - vref/2}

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

* Bench comparator: the sign of the state, tracked in phase 1 and held through phase 2. Each step is a steep
* but smooth function, because a jump in a source's expression stalls the time step while the reset holds the
* outputs together. It has 10 mV of offset, so that it decides cleanly on the zero state that the reset leaves.
Bcmp cmp 0 V = 0.5 + 0.5*tanh(1e5*(v(outp) - v(outn) + 10m))
Btrack 0 dh I = 1m*0.5*(1 + tanh(20*(v(phi1) - 0.5*v(vdd))))*(v(cmp) - v(dh))
Ch dh 0 1p
Rh dh 0 1e13
Bd d 0 V = v(vdd)*0.5*(1 + tanh(50*(v(dh) - 0.5)))
Bdb db 0 V = v(vdd) - v(d)

* cmc starts at the CMFB's equilibrium through 1 GH, which holds it for the operating point alone
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice

.control
* four reset periods, 64 steps and the half period in which V_count is held
tran 1n 48.2u
let vstate = v(outp) - v(outn)
let vinput = v(vinp) - v(vinn)
let vreference = v(vrefp) - v(vrefn)
meas tran vin_v find vinput at=1u
meas tran vref_v find vreference at=1u

* decision of step k, held in its transfer phase, and the state after it, held in the next sampling phase
let k = 1
let dsum = 0
let nplus = 0
while k <= 64
  let tdec = 4*704e-9 + (k - 1)*704e-9 + 520e-9
  meas tran dk find v(d) at=$&tdec
  let dk = 2*(dk gt 0.9) - 1
  echo "decision $&k $&dk"
  let dsum = dsum + dk
  let nplus = nplus + (dk gt 0)
  let k = k + 1
end
meas tran vcount find vstate at=48.04u

* counting equation, Eq. (2), with C2/C1 = 1/2 and the comparator's own decisions
let eq2 = 64*0.5*vin_v - 0.5*vref_v*dsum
let vcount_mv = vcount*1e3
let eq2_mv = eq2*1e3
let dist_mv = (vcount - eq2)*1e3
print vcount_mv eq2_mv dist_mv dsum nplus
.endc
.end
