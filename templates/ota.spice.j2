{% import "devices.j2" as x -%}
{% import "boosters.j2" as b with context -%}
{% include "ota_input.spice.j2" %}

{{ b.boostn("ota_boostn", "cmb") }}

{{ b.boostp("ota_boostp", "cmb") }}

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

.subckt ota_fold fp fn outp outn bn_p bn_n vbnf cmc vss
* nfet cascodes
{{ x.fet("XMNCP", "outp bn_p fp vss", d.ncas) }}
{{ x.fet("XMNCN", "outn bn_n fn vss", d.ncas) }}
* degenerated folding sources, the cmc-steered part on resistors of its own
{{ x.fet("XMFP", "fp vbnf sfp vss", d.fold) }}
{{ x.fet("XMFN", "fn vbnf sfn vss", d.fold) }}
{{ x.res("XRFP", "sfp vss vss", d.fold_res) }}
{{ x.res("XRFN", "sfn vss vss", d.fold_res) }}
{{ x.fet("XMFCP", "fp cmc scp vss", d.foldc) }}
{{ x.fet("XMFCN", "fn cmc scn vss", d.foldc) }}
{{ x.res("XRFCP", "scp vss vss", d.foldc_res) }}
{{ x.res("XRFCN", "scn vss vss", d.foldc_res) }}
.ends ota_fold

.subckt ota_top qp qn outp outn bp_p bp_n vbpt vdd vss
* degenerated top sources
{{ x.res("XRTP", "vdd stp vss", d.top_res) }}
{{ x.res("XRTN", "vdd stn vss", d.top_res) }}
{{ x.fet("XMTP", "qp vbpt stp vdd", d.top) }}
{{ x.fet("XMTN", "qn vbpt stn vdd", d.top) }}
* pfet cascodes
{{ x.fet("XMPCP", "outp bp_p qp vdd", d.pcas) }}
{{ x.fet("XMPCN", "outn bp_n qn vdd", d.pcas) }}
.ends ota_top

.subckt ota_core inp inn outp outn fp fn qp qn bn_p bn_n bp_p bp_n vbp vbpt vbnf cmc vdd vss
xin inp inn fp fn vbp vdd vss ota_input
xfold fp fn outp outn bn_p bn_n vbnf cmc vss ota_fold
xtop qp qn outp outn bp_p bp_n vbpt vdd vss ota_top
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
