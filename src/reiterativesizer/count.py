"""Count bench: three conversions of the counting mode, each an ngspice run of its own"""
import concurrent.futures
import os
import re
import sys
from pathlib import Path

from . import spice

DECK = spice.BENCHES / "count.sp"
STEPS = 64
FIGURES = ("vcount_mv", "eq2_mv", "dist_mv", "dsum", "nplus")
DECISION = re.compile(r"^decision\s+(\d+)\s+(-?\d+(?:\.\d*)?)\s*$")
PARAM = re.compile(r"(?m)^(\.param .*\bvin=)\S+")
REFERENCE = re.compile(r"(?m)^\.param .*\bvref=(\S+)")


class CountError(Exception):
    pass


def reference(deck=None):
    """The differential Vref that the count deck sets on its .param line, in volts."""
    found = REFERENCE.search(Path(deck or DECK).read_text())
    if found is None:
        raise CountError(f"{deck or DECK} has no .param line with vref")
    try:
        return float(found[1])
    except ValueError:
        raise CountError(f"{deck or DECK} sets vref to {found[1]!r}, not a number in volts") from None


def inputs(vref):
    """The three inputs of the count row; full scale is (N - 1)/N of Vref, so the counting mode never runs out of
    range."""
    return {"neg": -(STEPS - 1) / STEPS * vref, "zero": 0.0, "pos": (STEPS - 1) / STEPS * vref}


def deck(header, netlist, vin, netlist_folder=None):
    """The count deck with the sign-off's header and netlist, at one differential input."""
    body = spice.bench_body(DECK, netlist=netlist_folder)
    body, count = PARAM.subn(lambda found: f"{found[1]}{vin:.10g}", body)
    if count != 1:
        raise CountError(f"{DECK} has no .param line with vin")
    return f"* count at vin = {vin:g} V\n.include {header}\n.include {netlist}\n{body}"


def decisions(log):
    """The comparator's decisions of a conversion in step order; a missing step or a value other than +/-1 fails."""
    found = {}
    for line in log.splitlines():
        match = DECISION.match(line.strip())
        if match:
            found[int(match[1])] = float(match[2])
    steps = sorted(found)
    if steps != list(range(1, STEPS + 1)):
        raise CountError(f"the log gives decisions of {len(steps)} steps, not of steps 1 to {STEPS}")
    if any(value not in (-1.0, 1.0) for value in found.values()):
        raise CountError("a decision is not +1 or -1")
    return [found[step] for step in steps]


def conversion(folder, text):
    """One conversion's figures and decisions."""
    log = spice.run(folder, text, name="count.sp")
    found = spice.figures(log, FIGURES)
    found["decisions"] = decisions(log)
    return found


def count_error(results):
    """The larger distance of the two full-scale conversions from Eq. (2), after the zero-input distance."""
    zero = results["zero"]["dist_mv"]
    return max(abs(results["pos"]["dist_mv"] - zero), abs(results["neg"]["dist_mv"] - zero))


def run(folder, header, netlist, netlist_folder=None, workers=3):
    """The three conversions in folders of their own, run at once."""
    folder = Path(folder)
    texts = {name: deck(header, netlist, vin, netlist_folder) for name, vin in inputs(reference()).items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(conversion, folder / name, text) for name, text in texts.items()}
        return {name: future.result() for name, future in futures.items()}


def report(results):
    """The figures as name = value lines."""
    lines = []
    for name in ("neg", "zero", "pos"):
        found = results[name]
        lines += [f"vcount_{name}_mv = {found['vcount_mv']:.6f}", f"eq2_{name}_mv = {found['eq2_mv']:.6f}",
                  f"dist_{name}_mv = {found['dist_mv']:.6f}", f"dsum_{name} = {found['dsum']:.0f}"]
    lines.append(f"vcount_err_mv = {count_error(results):.6f}")
    return "\n".join(lines)


def main():
    """The sign-off's command bench: three conversions at the corner that the sign-off sets."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as err:
        print(f"error: {err.args[0]} is not set; the sign-off runs this command", file=sys.stderr)
        return 1
    print(f"running three conversions at {os.environ.get('SIGNOFF_CORNER', 'the corner')} in {folder}", flush=True)
    try:
        results = run(folder, header, netlist)
    except (CountError, spice.SpiceError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
