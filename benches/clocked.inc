* clocked: the integrator of Fig. 1 around the OTA, with transmission gates and bottom-plate sampling

* Transmission gates of the kit's devices, the nfet on when on is high and the pfet when off is low. The
* switches at C2's top plate are small, so that they inject little charge, and those at its bottom plate wide, so
* that the bottom plate looks the same to the top plate's switch whichever reference it takes. Sized so on the
* near-ideal stand-in, where 2/4 um everywhere left 0.26 mV of count error and these sizes 0.03 mV.
.subckt tgate a b on off vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1
XP a off b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
.ends tgate

.subckt tgate_top a b on off vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XP a off b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
.ends tgate_top

.subckt tgate_bottom a b on off vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=1
XP a off b vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=1
.ends tgate_bottom

* Clock phases at 1.42 MHz with 10 ns of non-overlap and 1 ns edges, high for {vdd}. Phase 1 samples the input on
* C2 and holds the state on C1, phase 2 moves the charge of C2 into C1. Each advanced phase (a) opens the switch
* at C2's top plate 3 ns before the switches at its bottom plate, so that only the top plate's switch injects a
* charge that does not depend on the signal. rst is high for the first reset periods.
.subckt clocks phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab rst rstb vdd
Vc1 c1 0 pulse(0 1 10n 1n 1n {tper/2-22n} {tper})
Vc1a c1a 0 pulse(0 1 10n 1n 1n {tper/2-25n} {tper})
Vc2 c2 0 pulse(0 1 {tper/2+1n} 1n 1n {tper/2-22n} {tper})
Vc2a c2a 0 pulse(0 1 {tper/2+1n} 1n 1n {tper/2-25n} {tper})
Vcr cr 0 pwl(0 1 {treset} 1 {treset+1n} 0)
Bp1 phi1 0 V = v(vdd)*v(c1)
Bp1b phi1b 0 V = v(vdd)*(1 - v(c1))
Bp1a phi1a 0 V = v(vdd)*v(c1a)
Bp1ab phi1ab 0 V = v(vdd)*(1 - v(c1a))
Bp2 phi2 0 V = v(vdd)*v(c2)
Bp2b phi2b 0 V = v(vdd)*(1 - v(c2))
Bp2a phi2a 0 V = v(vdd)*v(c2a)
Bp2ab phi2ab 0 V = v(vdd)*(1 - v(c2a))
Br rst 0 V = v(vdd)*v(cr)
Brb rstb 0 V = v(vdd)*(1 - v(cr))
.ends clocks

* One side of the integrator: C2 samples vin between its bottom plate (b) and its top plate (t), which sits at
* vicm in phase 1 and on the OTA's input vg in phase 2, where the bottom plate takes vrp when d is high and vrn
* when it is low. C1 is two unit cells of C2 from the output to vg.
.subckt side vin vrp vrn vg out vicmn d db phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab vdd
XC2 t b sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1a out vg sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
XC1b out vg sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=1
xs1 b vin phi1 phi1b vdd 0 tgate_bottom
xs2 t vicmn phi1a phi1ab vdd 0 tgate_top
xs3 t vg phi2a phi2ab vdd 0 tgate_top
Bsp sp 0 V = v(phi2)*v(d)/v(vdd)
Bspb spb 0 V = v(vdd) - v(sp)
Bsn sn 0 V = v(phi2)*v(db)/v(vdd)
Bsnb snb 0 V = v(vdd) - v(sn)
xs4 b vrp sp spb vdd 0 tgate_bottom
xs5 b vrn sn snb vdd 0 tgate_bottom
.ends side
