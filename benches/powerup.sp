* powerup: the OTA starts from a 5 us supply ramp with the clocks running
.param vicm=0.15 kcm=0.5 tper=704n

* supply ramp, with the reference and the clock phases following it
Vdd vdd 0 pwl(0 0 5u {vdd})
Vss vss 0 0
Bvcm vcm 0 V = {kcm}*v(vdd)
Vc1 c1 0 pulse(0 1 10n 1n 1n {tper/2-22n} {tper})
Vc2 c2 0 pulse(0 1 {tper/2+1n} 1n 1n {tper/2-22n} {tper})
Bp1 phi1 0 V = v(vdd)*v(c1)
Bp2 phi2 0 V = v(vdd)*v(c2)

* inputs at the common mode with the DC servo on the differential output
Eerr err 0 outp outn 1
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = min({vicm}, v(vdd)) - 0.5*v(srv)
Binn inn 0 V = min({vicm}, v(vdd)) + 0.5*v(srv)

* give the floating cmc a DC path for the first operating point
Rstart xdut.cmc 0 1T

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota
Cl1 outp 0 0.5p
Cl2 outn 0 0.5p

.options method=gear
.control
tran 2n 40u
let ocm = 0.5*(v(outp) + v(outn))
meas tran ocm_end avg ocm from=34.4u to=40u
meas tran vcm_end avg v(vcm) from=34.4u to=40u
meas tran fold_end avg v(xdut.fp) from=34.4u to=40u
meas tran idd_end avg i(vdd) from=34.4u to=40u
let start_err_mv = abs(ocm_end - vcm_end)*1e3
let start_idd_ua = -idd_end*1e6
print start_err_mv start_idd_ua
.endc
.end
