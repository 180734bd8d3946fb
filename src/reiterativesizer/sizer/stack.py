"""Operating points of one side of the main amplifier"""
from ..tables import TableError
from .bias import resistance_of
from .common import SizeError
from .devices import gate_voltage, operating


def budget_levels(design, spec, tables_by_device, current, drop, width, vdd):
    """Folding net and pfet cascode sources at each source's saturation voltage plus its stack margin."""
    e = design["elements"]
    levels = {}
    for role, table, sign in (("fold", tables_by_device["nfet_01v8"], 1), ("top", tables_by_device["pfet_01v8"], -1)):
        vds = 0.2
        for _ in range(3):
            found = operating(table, current[role], width[role], e[role]["l"], vds, drop[role])
            vds = found["vdsat"] + spec[role]["stack_margin_mv"] * 1e-3
        levels[role] = drop[role] + vds if sign > 0 else vdd - drop[role] - vds
    return levels["fold"], levels["top"]


def reference_levels(design, corner, tables_by_device, current, kit, declared=False):
    """vbnc and vbpc where their diodes put them, in volts from vss. Each diode stands on a resistor whose drop is
    the level of the sources under the cascodes that it biases, so that its gate follows their VGS."""
    e = design["elements"]
    nfet_diode, pfet_diode = e["vbnc_diode"], e["vbpc_diode"]
    table = tables_by_device[nfet_diode["model"]]
    lift = current["vbnc_src"] * resistance_of(design, "vbnc_res", kit, declared) if "vbnc_res" in e else 0.0
    width = nfet_diode["w"] * nfet_diode["nf"]
    vgs = gate_voltage(table, current["vbnc_src"], width, nfet_diode["l"], 0.6, min(lift, 0.6))
    vgs = gate_voltage(table, current["vbnc_src"], width, nfet_diode["l"], min(max(vgs, 0.05), 1.5), min(lift, 0.6))
    table = tables_by_device[pfet_diode["model"]]
    drop = current["vbpc_sink"] * resistance_of(design, "vbpc_res", kit, declared) if "vbpc_res" in e else 0.0
    width = pfet_diode["w"] * pfet_diode["nf"]
    vsg = gate_voltage(table, current["vbpc_sink"], width, pfet_diode["l"], 0.6, min(drop, 0.6))
    vsg = gate_voltage(table, current["vbpc_sink"], width, pfet_diode["l"], min(max(vsg, 0.05), 1.5), min(drop, 0.6))
    return {"vbnc": lift + vgs, "vbpc": corner["vdd"] - drop - vsg}


def drawn_levels(design, corner, tables_by_device, kit, current, width, vcm, declared):
    """Folding net and pfet cascode sources where the drawn booster references put them.

    Booster N holds the nfet cascodes' gates at vbnc, and booster P the pfet cascodes' sources at vqref.
    """
    e = design["elements"]
    nfet = tables_by_device["nfet_01v8"]
    vbnc = reference_levels(design, corner, tables_by_device, current, kit, declared)["vbnc"]
    node = 0.25
    for _ in range(4):
        vgs = gate_voltage(nfet, current["cascode"], width["ncas"], e["ncas"]["l"], max(vcm - node, 0.05),
                           min(max(node, 0.0), 0.6))
        node = vbnc - vgs
    ohms = resistance_of(design, "qref", kit, declared)
    upper = corner["vdd"] - current["qref_sink"] * ohms
    for _ in range(3):
        upper = corner["vdd"] - sink_current(design, tables_by_device, current, upper) * ohms
    return node, upper


def sink_current(design, tables_by_device, current, vds):
    """The vqref sink's current at its own drain voltage, which differs from its diode's by the unit's output
    conductance: the diode's VDS is its VGS, the sink's is vqref."""
    e = design["elements"]
    diode, sink = e["ref_diode"], e["qref_sink"]
    table = tables_by_device[diode["model"]]
    amps = current["qref_sink"] / sink["nf"]
    vgs = gate_voltage(table, amps, diode["w"], diode["l"], 0.6)
    vgs = gate_voltage(table, amps, diode["w"], diode["l"], min(max(vgs, 0.05), 1.5))
    try:
        ratio = (table.at("id_per_um", diode["l"], vgs, min(max(vds, 0.05), 1.5))
                 / table.at("id_per_um", diode["l"], vgs, min(max(vgs, 0.05), 1.5)))
    except TableError as err:
        raise SizeError(str(err)) from None
    return current["qref_sink"] * ratio


def stack(design, spec, corner, tables_by_device, kit, current, declared=False, levels="drawn"):
    """Operating points of every device of one side at a corner.

    The folding net and the pfet cascode sources sit where the booster references put them ("drawn"), or where
    the stack budget puts them ("budget"), which sizing uses before the references are known to fit.
    """
    e = design["elements"]
    nfet, pfet = tables_by_device["nfet_01v8"], tables_by_device["pfet_01v8"]
    vdd = corner["vdd"]
    vcm = spec["conditions"]["vcm_ratio"] * vdd
    vicm = spec["conditions"]["vicm"]
    ohms = {name: resistance_of(design, name, kit, declared) for name in ("fold_res", "foldc_res", "top_res")}
    drop = {"fold": current["fold"] * ohms["fold_res"], "foldc": current["foldc"] * ohms["foldc_res"],
            "top": current["top"] * ohms["top_res"]}
    width = {name: e[name]["w"] * e[name]["nf"] for name in ("input", "fold", "foldc", "top", "ncas", "pcas")}
    if levels == "budget":
        node, upper = budget_levels(design, spec, tables_by_device, current, drop, width, vdd)
    else:
        node, upper = drawn_levels(design, corner, tables_by_device, kit, current, width, vcm, declared)
    if not drop["fold"] + 0.05 <= node <= vcm - 0.05 or not vcm + 0.05 <= upper <= vdd - drop["top"] - 0.05:
        raise SizeError(f"at {corner['name']} the folding net sits at {node:.3f} V and the pfet cascode sources at "
                        f"{upper:.3f} V, which leave a source or cascode under 50 mV")
    fold = operating(nfet, current["fold"], width["fold"], e["fold"]["l"], node - drop["fold"], drop["fold"])
    foldc = operating(nfet, current["foldc"], width["foldc"], e["foldc"]["l"], node - drop["foldc"], drop["foldc"])
    top = operating(pfet, current["top"], width["top"], e["top"]["l"], vdd - drop["top"] - upper, drop["top"])

    ncas = operating(nfet, current["cascode"], width["ncas"], e["ncas"]["l"], vcm - node, node)
    pcas = operating(tables_by_device[e["pcas"]["model"]], current["cascode"], width["pcas"], e["pcas"]["l"],
                     upper - vcm, vdd - upper)
    vsg = gate_voltage(pfet, current["input"], width["input"], e["input"]["l"], 0.9, 0.0)
    source = vicm + vsg
    pair = operating(pfet, current["input"], width["input"], e["input"]["l"], source - node, 0.0)
    return {"input": pair, "fold": fold, "foldc": foldc, "top": top, "ncas": ncas, "pcas": pcas,
            "ohms": ohms, "drop": drop, "node": node, "upper": upper, "vcm": vcm}
