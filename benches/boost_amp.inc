* boost_amp: the amplifier from its cells for the booster benches

* The amplifier from its cells around two boosters given from outside: a DC servo on the differential input holds
* the outputs apart by zero and the CMFB's equilibrium holds cmc, both through 1 GH, which is open at the frequencies
* of the booster loops
.subckt boost_amp fp fn qp qn bn_p bn_n bp_p bp_n vbnc vbpc vqref vbp vbn vdd vcm
xcore inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd 0 ota_core
xbias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd 0 ota_bias
xload outp outn 0 ota_load
Clp outp 0 0.5p
Cln outn 0 0.5p
Berr err 0 V = v(outp) - v(outn)
Lsv err srv 1G
Csv srv 0 1
Bip ipd 0 V = {vicm} - 0.5*v(srv)
Bin ind 0 V = {vicm} + 0.5*v(srv)
Lip ipd inp 1G
Lin ind inn 1G
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(vbc)
Lcm cmh cmc 1G
.ends boost_amp
