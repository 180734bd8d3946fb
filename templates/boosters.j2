{% import "devices.j2" as x -%}
{% macro boostn(name, gate) -%}
.subckt {{ name }} sp sn op on ref lref vbp vbn vdd vss{{ ' cmb ' ~ gate if gate != 'cmb' else '' }}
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
{{ x.fet("XM9", "w1 " ~ gate ~ " vdd vdd", d.bn_cm_load) }}
{{ x.fet("XM10", "w2 " ~ gate ~ " vdd vdd", d.bn_cm_load) }}
{%- else %}
* fixed loads and the loads that the common-mode loop steers
{{ x.fet("XM11", "op vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM12", "on vbp vdd vdd", d.bn_load) }}
{{ x.fet("XM9", "op " ~ gate ~ " vdd vdd", d.bn_cm_load) }}
{{ x.fet("XM10", "on " ~ gate ~ " vdd vdd", d.bn_cm_load) }}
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
* output capacitors, which set the booster's unity-gain frequency and the crossover of its common-mode loop
{{ x.cap("XC1", "op vss", d.bn_comp if "bn_comp" in d else d.boost_comp) }}
{{ x.cap("XC2", "on vss", d.bn_comp if "bn_comp" in d else d.boost_comp) }}
.ends {{ name }}
{%- endmacro %}

{% macro boostp(name, gate) -%}
.subckt {{ name }} sp sn op on ref lref qref vbp vbn vdd vss{{ ' cmb ' ~ gate if gate != 'cmb' else '' }}
* nfet input pair
{{ x.fet("XMT", "t vbn vss vss", d.bp_tail) }}
{{ x.fet("XM1", "u1 sp t vss", d.bp_in) }}
{{ x.fet("XM2", "u2 sn t vss", d.bp_in) }}
* fixed folding sources and the sources that the common-mode loop steers
{{ x.fet("XM5", "u1 vbp vdd vdd", d.bp_fold) }}
{{ x.fet("XM6", "u2 vbp vdd vdd", d.bp_fold) }}
{{ x.fet("XM9", "u1 " ~ gate ~ " vdd vdd", d.bp_cm_load) }}
{{ x.fet("XM10", "u2 " ~ gate ~ " vdd vdd", d.bp_cm_load) }}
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
* output capacitors, which set the booster's unity-gain frequency and the crossover of its common-mode loop
{{ x.cap("XC1", "op vss", d.bp_comp if "bp_comp" in d else d.boost_comp) }}
{{ x.cap("XC2", "on vss", d.bp_comp if "bp_comp" in d else d.boost_comp) }}
.ends {{ name }}
{%- endmacro %}
