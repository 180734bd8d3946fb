* integrator: the OTA held at its operating point for the loop benches

* DC servo on the inputs through 1 GH, which holds the differential output at zero,
* and the CMFB equilibrium held at cmc through 1 GH; both are open at the frequencies of the loop
.subckt integrator_held ip in op on sp sn vdd vcm phi1 phi2
xdut vdd 0 ip in op on sp sn vcm phi1 phi2 ota
Berr err 0 V = v(op) - v(on)
Lsv err srv 1G
Csv srv 0 1
Bip ipd 0 V = {vicm} - 0.5*v(srv)
Bin ind 0 V = {vicm} + 0.5*v(srv)
Lip ipd ip 1G
Lin ind in 1G
Bcm cmh 0 V = 0.5*(v(op) + v(on)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G
.ends integrator_held
