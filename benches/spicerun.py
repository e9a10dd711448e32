import math
import os
import re
import subprocess
from pathlib import Path

LEVELS = [
    "design/gm_cell.spice",
    "design/mim_array.spice",
    "design/cdcta_core.spice",
    "design/causal_trim.spice",
]
LOGIC = "benches/cal_logic.inc"
STIMULUS = "benches/stimulus.inc"
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$", re.I)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b[^\n]*", re.M | re.S)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def text(path, root):
    return Path(root, path).read_text().replace("$ROOT", str(root))


def defined(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist)}


def levels(root=None):
    """The upper levels' netlists by path, as the decks include them.

    A level whose subcircuits the tool's netlist already holds (the extracted
    core) is left out, so that the extraction is the one simulated.
    """
    root = root or os.getcwd()
    given = defined(Path(environment("SIGNOFF_NETLIST")).read_text())
    upper = {}
    for level in LEVELS:
        content = text(level, root)
        if not defined(content) <= given:
            upper[level] = content
    return upper


def deck(title, body, logic=True, root=None, upper=None):
    """A deck with the tool's models and cells, the upper levels (or upper in their place), and body."""
    root = root or os.getcwd()
    parts = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    stdcells = Path(environment("PDK_ROOT"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    parts.append(f".include {stdcells}")
    parts += list(upper.values()) if upper is not None else list(levels(root).values())
    if logic:
        parts.append(text(LOGIC, root))
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def run(name, content, minutes=20):
    """Runs one deck in the bench's folder and returns its log; any error is fatal."""
    folder = Path(environment("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    path.write_text(content)
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", line):
            raise BenchError(f"{name}: {line.strip()}")
    return log


def nodesets(text):
    """.nodeset lines from the .ic lines that wrnodev writes; any other line is fatal."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line)
        if not match:
            raise BenchError(f"unreadable node voltage: {line}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"unreadable node voltage: {line}") from error
        if not math.isfinite(value):
            raise BenchError(f"node voltage not finite: {line}")
        lines.append(f".nodeset v({match.group(1)})={match.group(2)}")
    if not lines:
        raise BenchError("no node voltages written")
    return "\n".join(lines)


def operating_point(name, content, commands=(), minutes=20):
    """Nodesets from one operating point of a deck's circuit, its control block replaced by commands, op and wrnodev."""
    control = "\n".join([".control", *commands, "op", f"wrnodev {name}.ic", ".endc"])
    body, count = CONTROL.subn(lambda match: control, content)
    if count != 1:
        raise BenchError(f"{name}: expected one control block, found {count}")
    run(name, body, minutes)
    path = Path(environment("SIGNOFF_DIR"), f"{name}.ic")
    if not path.exists():
        raise BenchError(f"{name}: no node voltages written")
    return nodesets(path.read_text())


def warm(content, nodes):
    """The deck with nodesets ahead of its .end, so that each operating point starts near its answer.

    KLU cannot place a nodeset on a node that has no entry of its own in the
    matrix (the logic's bridge outputs), and then aborts every analysis, so a
    warm deck goes back to Sparse.
    """
    head, end, tail = content.rpartition("\n.end\n")
    if not end or tail.strip():
        raise BenchError("deck does not close with .end")
    return f"{head}\n{nodes}\n.option sparse{end}"


def measures(log, names):
    """The last value printed under each name; a missing or unreadable one is fatal."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable value in: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not measured: " + ", ".join(missing))
    return found


def code_from_bits(levels, vdd):
    """Code from bit voltages, LSB first; a level between the rails is fatal."""
    code = 0
    for bit, level in enumerate(levels):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise BenchError(f"code bit {bit} sits at {level:.3f} V, between the rails")
        if level >= 0.8 * vdd:
            code |= 1 << bit
    return code


def cycles(t_from, t_to, period):
    """Whole clock cycles from one edge to a later one."""
    if t_to <= t_from:
        raise BenchError("the final code came before the reset release")
    return math.ceil((t_to - t_from) / period - 1e-3)
