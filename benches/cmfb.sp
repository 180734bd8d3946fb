* cmfb: output common mode held by the switched-capacitor CMFB under running clocks
.param vicm=0.15 kcm=0.5 tper=704n

* supply, reference and the two phases at 1.42 MHz with 10 ns non-overlap and 1 ns edges
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 pulse(0 {vdd} 10n 1n 1n {tper/2-22n} {tper})
Vp2 phi2 0 pulse(0 {vdd} {tper/2+1n} 1n 1n {tper/2-22n} {tper})

* inputs at the common mode with the DC servo on the differential output
Eerr err 0 outp outn 1
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = {vicm} - 0.5*v(srv)
Binn inn 0 V = {vicm} + 0.5*v(srv)

* start cmc 50 mV above its equilibrium, so the clocked loop must remove a common-mode error
Bstart start 0 V = v(xdut.vbc) + 0.05
Rstart xdut.cmc start 1T

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice
Cl1 outp 0 0.5p
Cl2 outn 0 0.5p

.control
tran 1n 40u
let ocm = 0.5*(v(outp) + v(outn))
meas tran ocm_avg avg ocm from=34.4u to=40u
meas tran vcm_avg avg v(vcm) from=34.4u to=40u
meas tran ocm_pp pp ocm from=34.4u to=40u
let ocm_err_mv = abs(ocm_avg - vcm_avg)*1e3
let ocm_ripple_mv = ocm_pp*1e3
print ocm_err_mv ocm_ripple_mv
.endc
.end
