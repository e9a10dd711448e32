import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_nodes  # noqa: E402
from spicerun import BenchError, environment  # noqa: E402

NODES = ["n1", "n2", "n3", "n4", "nsum", "cr", "ct"]

# Wire loads that the core's schematic carried before the core was drawn; CR
# and CT also had 20 fF each in replica_sw, which stays on the schematic.
ESTIMATES_FF = {"n1": 30, "n2": 40, "n3": 40, "n4": 30, "nsum": 30, "cr": 15, "ct": 15}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


def wiring(core_text):
    """Extracted wire capacitance on each node, to ground and to every other net, in fF."""
    total = dict.fromkeys(NODES, 0.0)
    for line in re.sub(r"\n\+\s*", " ", core_text).splitlines():
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        value = core_nodes.metres(match.group(3))
        for node in {match.group(1).lower(), match.group(2).lower()}:
            if node in total:
                total[node] += value * 1e15
    return total


def main():
    core = core_nodes.subcircuit(Path(environment("SIGNOFF_NETLIST")).read_text(), "cdcta_core")
    if core is None:
        raise BenchError("no cdcta_core in the tool's netlist")
    plates = core_nodes.plates(core)
    extracted = wiring(core)
    for node in NODES:
        if node in plates:
            print(f"plates_{node} = {plates[node]}")
        print(f"wiring_{node}_ff = {extracted[node]:.2f}")
        print(f"estimate_{node}_ff = {ESTIMATES_FF[node]}")
        if node in plates:
            print(f"wiring_{node}_pct = {100 * extracted[node] / (plates[node] * 123.0):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)
