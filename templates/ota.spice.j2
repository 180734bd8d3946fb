{% import "devices.j2" as x -%}
{% include "ota_input.spice.j2" %}

.subckt ota_boostn sp sn op on ref lref vbp vbn vdd vss
* pfet input pair
{{ x.fet("XMT", "t vbp vdd vdd", d.bn_tail) }}
{{ x.fet("XM1", "u1 sp t t", d.bn_in) }}
{{ x.fet("XM2", "u2 sn t t", d.bn_in) }}
* folding sources and cascodes
{{ x.fet("XM5", "u1 vbn vss vss", d.bn_fold) }}
{{ x.fet("XM6", "u2 vbn vss vss", d.bn_fold) }}
{{ x.fet("XM7", "op ref u1 vss", d.bn_cas) }}
{{ x.fet("XM8", "on ref u2 vss", d.bn_cas) }}
{%- if "bn_lcas" in d %}
* cascoded loads, the common-mode loop steering part of them
{{ x.fet("XM13", "op lref w1 vdd", d.bn_lcas) }}
{{ x.fet("XM14", "on lref w2 vdd", d.bn_lcas) }}
{{ x.fet("XM11", "w1 vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM12", "w2 vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM9", "w1 cmb vdd vdd", d.bn_cm_load) }}
{{ x.fet("XM10", "w2 cmb vdd vdd", d.bn_cm_load) }}
{%- else %}
* fixed loads and the loads that the common-mode loop steers
{{ x.fet("XM11", "op vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM12", "on vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM9", "op cmb vdd vdd", d.bn_cm_load) }}
{{ x.fet("XM10", "on cmb vdd vdd", d.bn_cm_load) }}
{%- endif %}
* common-mode sense pairs
{%- if "bn_lcas" in d %}
{{ x.fet("XMA", "cmd op ta vss", d.bn_cm_in) }}
{{ x.fet("XMB", "cmb ref ta vss", d.bn_cm_in) }}
{{ x.fet("XMC", "cmd on tb vss", d.bn_cm_in) }}
{{ x.fet("XMD", "cmb ref tb vss", d.bn_cm_in) }}
* a copy of the diode under the other halves, so that both halves of each pair see the same drain voltage
{{ x.fet("XMY", "cmd cmd vdd vdd", d.bn_cm_diode) }}
{%- else %}
{{ x.fet("XMA", "vdd op ta vss", d.bn_cm_in) }}
{{ x.fet("XMB", "cmb ref ta vss", d.bn_cm_in) }}
{{ x.fet("XMC", "vdd on tb vss", d.bn_cm_in) }}
{{ x.fet("XMD", "cmb ref tb vss", d.bn_cm_in) }}
{%- endif %}
{{ x.fet("XMTA", "ta vbn vss vss", d.bn_cm_tail) }}
{{ x.fet("XMTB", "tb vbn vss vss", d.bn_cm_tail) }}
{{ x.fet("XMX", "cmb cmb vdd vdd", d.bn_cm_diode) }}
* output capacitors, which keep the common-mode loop's crossover below the pole at cmb
{{ x.cap("XC1", "op vss", d.bn_comp if "bn_comp" in d else d.boost_comp) }}
{{ x.cap("XC2", "on vss", d.bn_comp if "bn_comp" in d else d.boost_comp) }}
.ends ota_boostn

.subckt ota_boostp sp sn op on ref lref qref vbp vbn vdd vss
* nfet input pair
{{ x.fet("XMT", "t vbn vss vss", d.bp_tail) }}
{{ x.fet("XM1", "u1 sp t vss", d.bp_in) }}
{{ x.fet("XM2", "u2 sn t vss", d.bp_in) }}
* fixed folding sources and the sources that the common-mode loop steers
{{ x.fet("XM5", "u1 vbp vdd vdd", d.bp_fold) }}
{{ x.fet("XM6", "u2 vbp vdd vdd", d.bp_fold) }}
{{ x.fet("XM9", "u1 cmb vdd vdd", d.bp_cm_load) }}
{{ x.fet("XM10", "u2 cmb vdd vdd", d.bp_cm_load) }}
* cascodes and loads
{{ x.fet("XM7", "op ref u1 vdd", d.bp_cas) }}
{{ x.fet("XM8", "on ref u2 vdd", d.bp_cas) }}
{%- if "bp_lcas" in d %}
{{ x.fet("XM13", "op lref w1 vss", d.bp_lcas) }}
{{ x.fet("XM14", "on lref w2 vss", d.bp_lcas) }}
{{ x.fet("XM11", "w1 vbn vss vss", d.bp_load) }}
{{ x.fet("XM12", "w2 vbn vss vss", d.bp_load) }}
{%- else %}
{{ x.fet("XM11", "op vbn vss vss", d.bp_load) }}
{{ x.fet("XM12", "on vbn vss vss", d.bp_load) }}
{%- endif %}
* common-mode sense pairs on the inputs, which hold the pfet cascode sources at qref
{%- if "bp_lcas" in d %}
{{ x.fet("XMA", "cmd sp ta vss", d.bp_cm_in) }}
{{ x.fet("XMB", "cmb qref ta vss", d.bp_cm_in) }}
{{ x.fet("XMC", "cmd sn tb vss", d.bp_cm_in) }}
{{ x.fet("XMD", "cmb qref tb vss", d.bp_cm_in) }}
* a copy of the diode under the other halves, so that both halves of each pair see the same drain voltage
{{ x.fet("XMY", "cmd cmd vdd vdd", d.bp_cm_diode) }}
{%- else %}
{{ x.fet("XMA", "vdd sp ta vss", d.bp_cm_in) }}
{{ x.fet("XMB", "cmb qref ta vss", d.bp_cm_in) }}
{{ x.fet("XMC", "vdd sn tb vss", d.bp_cm_in) }}
{{ x.fet("XMD", "cmb qref tb vss", d.bp_cm_in) }}
{%- endif %}
{{ x.fet("XMTA", "ta vbn vss vss", d.bp_cm_tail) }}
{{ x.fet("XMTB", "tb vbn vss vss", d.bp_cm_tail) }}
{{ x.fet("XMX", "cmb cmb vdd vdd", d.bp_cm_diode) }}
* output capacitors, which keep the common-mode loop's crossover below the pole at cmb
{{ x.cap("XC1", "op vss", d.bp_comp if "bp_comp" in d else d.boost_comp) }}
{{ x.cap("XC2", "on vss", d.bp_comp if "bp_comp" in d else d.boost_comp) }}
.ends ota_boostp

.subckt ota_cmfb sp sn cmc vcm vbc phi1 phi2 vdd vss
* clock complements
{{ x.fet("XI1N", "p1b phi1 vss vss", d.inv_n) }}
{{ x.fet("XI1P", "p1b phi1 vdd vdd", d.inv_p) }}
{{ x.fet("XI2N", "p2b phi2 vss vss", d.inv_n) }}
{{ x.fet("XI2P", "p2b phi2 vdd vdd", d.inv_p) }}
* sense capacitors, top plate on cmc
{{ x.cap("XCCP", "cmc sp", d.cc) }}
{{ x.cap("XCCN", "cmc sn", d.cc) }}
* switched capacitors
{{ x.cap("XCSP", "bp ap", d.cs) }}
{{ x.cap("XCSN", "bn an", d.cs) }}
{%- for side in ["p", "n"] %}
* phase 1 side {{ side }}, charge between vcm and vbc
{{ x.fet("XS1N" ~ side, "a" ~ side ~ " phi1 vcm vss", d.sw_n) }}
{{ x.fet("XS1P" ~ side, "a" ~ side ~ " p1b vcm vdd", d.sw_p) }}
{{ x.fet("XS2N" ~ side, "b" ~ side ~ " phi1 vbc vss", d.sw_n) }}
{{ x.fet("XS2P" ~ side, "b" ~ side ~ " p1b vbc vdd", d.sw_p) }}
* phase 2 side {{ side }}, in parallel with the sense capacitor
{{ x.fet("XS3N" ~ side, "a" ~ side ~ " phi2 s" ~ side ~ " vss", d.sw_n) }}
{{ x.fet("XS3P" ~ side, "a" ~ side ~ " p2b s" ~ side ~ " vdd", d.sw_p) }}
{{ x.fet("XS4N" ~ side, "b" ~ side ~ " phi2 cmc vss", d.sw_n) }}
{{ x.fet("XS4P" ~ side, "b" ~ side ~ " p2b cmc vdd", d.sw_p) }}
{%- endfor %}
.ends ota_cmfb

.subckt ota_bias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd vss
* constant-gm reference, weak inversion, so its current follows T/R
{{ x.fet("XM1", "vbr vbr vss vss", d.ref_unit) }}
{{ x.fet("XM2", "vbp vbr sr vss", d.ref_wide) }}
{%- if "ref_partner" in d %}
* its resistor: res_xhigh_po in series with a partner of positive coefficient, whose declared coefficients cancel
{{ x.res("XR", "sr rm vss", d.ref) }}
{{ x.res("XRT", "rm vss vss", d.ref_partner) }}
{%- else %}
{{ x.res("XR", "sr vss vss", d.ref) }}
{%- endif %}
{{ x.fet("XMP", "vbp vbp vdd vdd", d.pb_diode) }}
{{ x.fet("XMM", "vbr vbp vdd vdd", d.pb_diode) }}
* start-up, which pulls vbp down until the reference carries current
{{ x.fet("XMSL", "st vss vdd vdd", d.start_load) }}
{{ x.fet("XMSS", "st vbr vss vss", d.start_sense) }}
{{ x.fet("XMSP", "vbp st vss vss", d.start_pull) }}
* nfet bias for the boosters
{{ x.fet("XMRS", "vbn vbp vdd vdd", d.ref_feed) }}
{{ x.fet("XMR", "vbn vbn vss vss", d.ref_diode) }}
* degenerated bias diodes of the folding and top sources
{{ x.fet("XMFS", "vbnf vbp vdd vdd", d.fold_feed) }}
{{ x.fet("XMFD", "vbnf vbnf sbf vss", d.fold_diode) }}
{{ x.res("XRFD", "sbf vss vss", d.fold_bias_res) }}
{{ x.fet("XMPS", "vbpt vbn vss vss", d.top_feed) }}
{{ x.fet("XMPD", "vbpt vbpt sbp vdd", d.top_diode) }}
{{ x.res("XRPD", "vdd sbp vss", d.top_bias_res) }}
* switched-capacitor CMFB bias, a copy of the cmc-steered source
{{ x.fet("XMCS", "vbc vbp vdd vdd", d.vbc_src) }}
{{ x.fet("XMCD", "vbc vbc sbc vss", d.vbc_diode) }}
{{ x.res("XRCD", "sbc vss vss", d.vbc_res) }}
* booster references
{{ x.fet("XMBS", "vbnc vbp vdd vdd", d.vbnc_src) }}
{%- if "vbnc_res" in d %}
* vbnc: a copy of the nfet cascode over the folding net's level
{{ x.fet("XMBD", "vbnc vbnc sbn vss", d.vbnc_diode) }}
{{ x.res("XRBN", "sbn vss vss", d.vbnc_res) }}
{%- else %}
{{ x.fet("XMBD", "vbnc vbnc vss vss", d.vbnc_diode) }}
{%- endif %}
{{ x.fet("XMPQ", "vbpc vbn vss vss", d.vbpc_sink) }}
{%- if "vbpc_res" in d %}
* vbpc: a copy of the boosters' pfet cascodes under the level of the sources they stand on
{{ x.fet("XMPB", "vbpc vbpc sbq vdd", d.vbpc_diode) }}
{{ x.res("XRBP", "vdd sbq vss", d.vbpc_res) }}
{%- else %}
{{ x.fet("XMPB", "vbpc vbpc vdd vdd", d.vbpc_diode) }}
{%- endif %}
{{ x.res("XRQ", "vdd vqref vss", d.qref) }}
{{ x.fet("XMQ", "vqref vbn vss vss", d.qref_sink) }}
.ends ota_bias

.subckt ota_core inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss
* input stage
xin inp inn fp fn vbp vdd vss ota_input
* degenerated top sources and pfet cascodes
{{ x.res("XRTP", "vdd stp vss", d.top_res) }}
{{ x.res("XRTN", "vdd stn vss", d.top_res) }}
{{ x.fet("XMTP", "qp vbpt stp vdd", d.top) }}
{{ x.fet("XMTN", "qn vbpt stn vdd", d.top) }}
{{ x.fet("XMPCP", "outp bp_p qp vdd", d.pcas) }}
{{ x.fet("XMPCN", "outn bp_n qn vdd", d.pcas) }}
* nfet cascodes and degenerated folding sources, the cmc-steered part on resistors of its own
{{ x.fet("XMNCP", "outp bn_p fp vss", d.ncas) }}
{{ x.fet("XMNCN", "outn bn_n fn vss", d.ncas) }}
{{ x.fet("XMFP", "fp vbnf sfp vss", d.fold) }}
{{ x.fet("XMFN", "fn vbnf sfn vss", d.fold) }}
{{ x.res("XRFP", "sfp vss vss", d.fold_res) }}
{{ x.res("XRFN", "sfn vss vss", d.fold_res) }}
{{ x.fet("XMFCP", "fp cmc scp vss", d.foldc) }}
{{ x.fet("XMFCN", "fn cmc scn vss", d.foldc) }}
{{ x.res("XRFCP", "scp vss vss", d.foldc_res) }}
{{ x.res("XRFCN", "scn vss vss", d.foldc_res) }}
.ends ota_core

.subckt ota vdd vss inp inn outp outn cmsp cmsn vcm phi1 phi2
* input stage, folding and top sources with their resistors, and the cascodes
xcore inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss ota_core
* load compensation
{{ x.cap("XCOP", "outp vss", d.out_comp) }}
{{ x.cap("XCON", "outn vss", d.out_comp) }}
* gain boosters
xbn fp fn bn_p bn_n vbnc vbpc vbp vbn vdd vss ota_boostn
xbp qp qn bp_p bp_n vbpc vbnc vqref vbp vbn vdd vss ota_boostp
* common-mode feedback and bias
xcm cmsp cmsn cmc vcm vbc phi1 phi2 vdd vss ota_cmfb
xbias vbp vbn vbnf vbpt vbc vbnc vbpc vqref vdd vss ota_bias
.ends ota
