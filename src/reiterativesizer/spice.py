"""ngspice runs of the project's own decks"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# The sign-off's settings, so that a bench run here sees what the sign-off sees
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

ERROR_LINE = re.compile(r"\s*(Error|ERROR|Fatal|error:)\b")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class SpiceError(Exception):
    pass


def bench_body(deck, control=None, netlist=None):
    """A bench deck without its title line, its includes inlined, optionally with its control block replaced.

    With a netlist folder, the files that a deck takes from ../netlist/ come from that folder instead.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise SpiceError(f"bench deck not found: {deck}")
    lines = deck.read_text().splitlines()[1:]
    out, inside = [], False
    for line in lines:
        found = INCLUDE_LINE.match(line)
        if found and not inside:
            included = deck.parent / found[1]
            if netlist is not None and found[1].startswith("../netlist/"):
                included = Path(netlist) / found[1][len("../netlist/"):]
            if not included.is_file():
                raise SpiceError(f"{deck}: included file not found: {included}")
            out.extend(included.read_text().splitlines())
            continue
        if control is not None and line.strip().lower() == ".control":
            inside = True
            continue
        if inside:
            if line.strip().lower() == ".endc":
                inside = False
                out.extend(control.rstrip("\n").splitlines())
            continue
        out.append(line)
    if inside:
        raise SpiceError(f"{deck}: .control without .endc")
    return "\n".join(out) + "\n"


def deck(title, header, netlists, body):
    """A whole deck: title, model header, netlist includes and the body."""
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    return f"* {title}\n{header}{includes}{body}"


def run(folder, text, name="run.sp", timeout=1800):
    """Run a deck in its own folder with one thread; the log, or SpiceError on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    log_path = folder / (Path(name).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish {folder / name} within {timeout} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line) or "failed!" in line]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}: {reason}; see {log_path}")
    return log


def figures(log, names):
    """The named figures printed as name = number in a log; a missing or unreadable one is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match is None or match[1] not in names:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable figure line: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"the log prints no {', '.join(missing)}")
    return found


def printed(log):
    """Every name = number line of a log, in order, with the number as printed; an unreadable one is an error."""
    found = []
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match is None:
            continue
        try:
            float(match[2])
        except ValueError:
            raise SpiceError(f"unreadable figure line: {line.strip()}") from None
        found.append((match[1], match[2]))
    return found
