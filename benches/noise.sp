* noise: input-referred differential noise density of the OTA
.param vicm=0.15 kcm=0.5

* thermal noise of the kit resistors' bodies, which ngspice leaves out
.include ../netlist/ota_resnoise.spice

* supply, references and clocks held in phase 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 {vdd}
Vp2 phi2 0 0

* balanced input source and DC servo through 1 GH
Vac acs 0 dc 0 ac 1
Eerr err 0 outp outn 1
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
* inoise_spectrum is already in V/rtHz, and the sweep runs from exactly 10 Hz to 100 kHz
noise v(outp,outn) vac dec 10 10 100e3
setplot noise1
let last = length(frequency) - 1
let f_low = frequency[0]
let f_high = frequency[last]
let vn_10_nv = inoise_spectrum[0]*1e9
let vn_100k_nv = inoise_spectrum[last]*1e9
print f_low f_high vn_10_nv vn_100k_nv
.endc
.end
