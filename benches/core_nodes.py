import cmath
import math
import re

from spicerun import BenchError

NODES = ["n1", "n2", "n3", "n4", "nsum"]
HELD = NODES + ["iout"]
PLATE_NODES = ["n1", "n2", "n3", "n4", "cr", "ct"]
FREQUENCIES = (1e6, 10e6)
TIME_CONSTANTS = (0.382683, 1.08239, 1.57716, 1.53073)
PLATE = re.compile(r"^x\w+\s+(\w+)\s+\w+\s+mim_x(\d+)\s*(?:;.*)?$", re.I)
DRAWN_PLATE = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
UNIT_PLATE_UM = 9.0
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}

# Forward copy into each node, the feedback copies, and the unit kind of each
FORWARD = {"gm1": ("n2", "n1"), "gm2": ("n3", "n2"), "gm3": ("n4", "n3"), "gm4": ("iout", "n4")}
FEEDBACK = {"gm1": ("nsum", "n1", 1), "gm2": ("nsum", "n2", 1), "gm3": ("n2", "n3", -1), "gm4": ("n3", "n4", -1)}


# NETLIST

def metres(value):
    match = re.fullmatch(r"([-+0-9.eE]+?)([unpfm]?)", value.lower())
    if not match:
        raise BenchError(f"unreadable size {value}")
    return float(match.group(1)) * SCALE[match.group(2)]


def plate(line):
    """(node, unit plates) of a plate line, schematic or extracted, else None."""
    match = PLATE.match(line.strip())
    if match:
        return match.group(1).lower(), int(match.group(2))
    match = DRAWN_PLATE.match(line.strip())
    if not match:
        return None
    sizes = dict(item.split("=", 1) for item in match.group(3).lower().split() if "=" in item)
    if any(abs(metres(sizes.get(key, "0")) * 1e6 - UNIT_PLATE_UM) > 1e-3 for key in ("w", "l")):
        return match.group(1).lower(), None
    return match.group(1).lower(), 1


def plates(core_text):
    """Unit plates on each capacitor node of the core; a node with none is fatal."""
    counts = dict.fromkeys(PLATE_NODES, 0)
    for line in core_text.splitlines():
        found = plate(line)
        if found and found[0] in counts:
            if found[1] is None:
                raise BenchError(f"a plate on {found[0]} is not the unit plate: {line.strip()}")
            counts[found[0]] += found[1]
    empty = [node for node, count in counts.items() if count == 0]
    if empty:
        raise BenchError("no plates found on " + ", ".join(empty))
    return counts


def subcircuit(netlist, name):
    """One subcircuit's text from a netlist, or None."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    return match.group(0) if match else None


def open_core(core_text, top_text):
    """The core and the top level with the filter nodes, CR and CT brought out and their plates removed."""
    lines = []
    inside = False
    for line in re.sub(r"\n\+\s*", " ", core_text).splitlines():
        if line.lower().startswith(".subckt cdcta_core "):
            inside = True
            line = line.replace(".subckt cdcta_core ", ".subckt cdcta_core_open ", 1) + " " + " ".join(NODES)
        elif line.lower().startswith(".ends"):
            inside = False
            line = ".ends cdcta_core_open"
        elif inside:
            found = plate(line)
            if found and found[0] in PLATE_NODES:
                continue
        lines.append(line)
    core = "\n".join(lines)
    if ".subckt cdcta_core_open" not in core:
        raise BenchError("no cdcta_core subcircuit in the core netlist")

    top = top_text.splitlines()
    header = next((index for index, line in enumerate(top) if line.lower().startswith(".subckt causal_trim ")), None)
    if header is None:
        raise BenchError("no causal_trim subcircuit in the top netlist")
    end = header
    while end + 1 < len(top) and top[end + 1].startswith("+"):
        end += 1
    top[header] = top[header].replace(".subckt causal_trim ", ".subckt causal_trim_open ", 1)
    top.insert(end + 1, "+ " + " ".join(NODES + ["cr", "ct"]))
    instances = [index for index, line in enumerate(top) if re.search(r"\scdcta_core\s*$", line)]
    if len(instances) != 1:
        raise BenchError("expected one cdcta_core instance in the top netlist")
    top[instances[0]] = re.sub(r"\scdcta_core\s*$", " " + " ".join(NODES) + " cdcta_core_open", top[instances[0]])
    top = [re.sub(r"^\.ends\b.*", ".ends causal_trim_open", line) for line in top]
    return core + "\n" + "\n".join(top)


# FIGURES FROM THE MEASURED ADMITTANCES

def admittance(values, into, driven, frequency):
    """Current into held node `into` per volt on `driven`, from the printed parts."""
    key = f"y_{into}_{driven}_{int(frequency / 1e3)}k"
    try:
        return complex(values[key + "_re"], values[key + "_im"])
    except KeyError as error:
        raise BenchError(f"not measured: {key}") from error


def figures(values, counts, period, cutoff_hz=10e6, design=None):
    """Node capacitances, copy gains and phases, replica gain ratios and node time constants."""
    if abs(values["nsum_residual"]) > 0.1e-6:
        raise BenchError(f"nsum held {values['nsum_residual'] * 1e6:.3f} uA off its own level")
    low, high = FREQUENCIES
    omega = 2 * math.pi * low
    plate = values["c_plate"]
    result = {"c_plate_ff": plate * 1e15}

    total = {}
    for node in PLATE_NODES:
        if node in ("cr", "ct"):
            parasitic = values[f"c_{node}_load"]
        else:
            parasitic = (-admittance(values, node, node, low)).imag / omega
        total[node] = counts[node] * plate + parasitic
        result[f"c_par_{node}_ff"] = parasitic * 1e15
        result[f"c_par_{node}_share_pct"] = 100 * parasitic / total[node]

    forward = {name: admittance(values, *pair, low) for name, pair in FORWARD.items()}
    for node in ["n1", "n2", "n3", "n4"]:
        loss = (-admittance(values, node, node, low)).real
        if loss <= 0:
            raise BenchError(f"{node} shows a loss of {loss:.3e} S, not a positive conductance")
        result[f"gr_{node}"] = abs(forward["gm1"]) / loss
    for name, (into, driven) in FORWARD.items():
        result[f"g_fwd_{name}_us"] = abs(forward[name]) * 1e6
        result[f"phase_fwd_{name}_deg"] = math.degrees(cmath.phase(admittance(values, into, driven, high)))
    for name, (into, driven, sign) in FEEDBACK.items():
        copy = sign * admittance(values, into, driven, low)
        result[f"copy_ratio_{name}_pct"] = 100 * (abs(copy) / abs(forward[name]) - 1)
        result[f"phase_fb_{name}_deg"] = math.degrees(cmath.phase(sign * admittance(values, into, driven, high)))

    # The CDU's n path, from nsum's own admittance and its transfer to node 1
    def n_path(frequency):
        return -admittance(values, "n1", "nsum", frequency) / -admittance(values, "nsum", "nsum", frequency)

    gain_n = n_path(low)
    result["cdu_gain_n"] = abs(gain_n)
    result["nsum_level_mv"] = values["nsum_level"] * 1e3
    result["cdu_phase_n_deg"] = math.degrees(cmath.phase(n_path(high)))

    # The loop balances when G step T / C_R equals vth - vrst; what the windows add to that is the balance term
    g_replica = values["g_replica"]
    g_balance = values["ladder"] * total["cr"] / (values["step"] * period)
    result["g_replica_us"] = g_replica * 1e6
    result["replica_balance_pct"] = 100 * (g_replica / g_balance - 1)
    result["ladder_ratio"] = values["ladder"] / values["step"] * 2
    result["replica_dc_ua"] = values["i_replica_dc"] * 1e6
    result["replica_vs_gm12_pct"] = 100 * (g_replica / ((abs(forward["gm1"]) + abs(forward["gm2"])) / 2) - 1)
    result["replica_vs_gm34_pct"] = 100 * (g_replica / ((abs(forward["gm3"]) + abs(forward["gm4"])) / 2) - 1)

    # tau_k = C_k / G of the copy that charges node k; node 1 is charged through the CDU's n path
    charging = {
        "n1": abs(FEEDBACK["gm1"][2] * admittance(values, "nsum", "n1", low) * gain_n),
        "n2": abs(forward["gm1"]),
        "n3": abs(forward["gm2"]),
        "n4": abs(forward["gm3"]),
    }
    # Against the designed time constants where given, else against the bare structure's
    for k, node in enumerate(["n1", "n2", "n3", "n4"]):
        target = design[k] if design else TIME_CONSTANTS[k] / (2 * math.pi * cutoff_hz)
        result[f"tau{k + 1}_error_pct"] = 100 * (total[node] / charging[node] / target - 1)
    return result


# DECK BODY

def control(vdd):
    """Operating point at the code, node admittances, CR and CT loads and the replica's G."""
    lines = [".control", "op",
             "let tmp = v(xdut.vcm)", 'set vmid = "$&tmp"',
             "let tmp = v(xdut.vrst)", 'set vrst = "$&tmp"',
             "let tmp = v(xdut.vth)", 'set vth = "$&tmp"',
             "let tmp = v(xdut.tap_hi)", 'set vhigh = "$&tmp"',
             "let tmp = v(xdut.tap_lo)", 'set vlow = "$&tmp"',
             "let tmp = ($vrst + $vth)/2", 'set vwin = "$&tmp"',
             "let ladder = $vth - $vrst", "let step = $vhigh - $vlow", "print ladder step"]
    lines += [f"alter vh_{node} dc = $vmid" for node in NODES]
    lines += ["alter vh_cr dc = $vwin", "alter vh_ct dc = $vwin"]

    # nsum sits at the CDU's n diode, not at vcm, so its source is moved until
    # it carries no current; the diode's 0.6 mS makes each step shrink the error
    # to about 0.4 of the last one.
    lines += ['set vsum = "$vmid"', "repeat 8", "  alter vh_nsum dc = $vsum", "  op",
              "  let tmp = $vsum + 1e3*i(vh_nsum)", '  set vsum = "$&tmp"', "end",
              "alter vh_nsum dc = $vsum", "op", "let nsum_level = $vsum", "let nsum_residual = i(vh_nsum)",
              "print nsum_level nsum_residual"]

    # Filter nodes, each driven alone
    for driven in NODES:
        lines.append(f"alter vh_{driven} acmag = 1")
        # ngspice gives one point for lin 2, so ten points are run and the ends read
        lines.append(f"ac lin 10 {FREQUENCIES[0]:g} {FREQUENCIES[1]:g}")
        for into in HELD:
            for index, frequency in zip((0, 9), FREQUENCIES):
                key = f"y_{into}_{driven}_{int(frequency / 1e3)}k"
                lines.append(f"let {key}_re = real(i(vh_{into})[{index}])")
                lines.append(f"let {key}_im = imag(i(vh_{into})[{index}])")
                lines.append(f"print {key}_re {key}_im")
        lines.append(f"alter vh_{driven} acmag = 0")

    # One unit plate
    lines += ["alter vh_plate acmag = 1", f"ac lin 1 {FREQUENCIES[0]:g} {FREQUENCIES[0]:g}",
              f"let c_plate = -imag(i(vh_plate))/(2*pi*{FREQUENCIES[0]:g})", "print c_plate",
              "alter vh_plate acmag = 0"]

    # CR window, then CT window, each capacitor's load outside its plates
    for node, phase in (("cr", "int_r"), ("ct", "int_t")):
        lines += [f"alter vd_{phase} dc = {vdd}", "alter vd_dump dc = 0",
                  f"alter vh_{node} acmag = 1", f"ac lin 1 {FREQUENCIES[0]:g} {FREQUENCIES[0]:g}",
                  f"let c_{node}_load = -imag(i(vh_{node}))/(2*pi*{FREQUENCIES[0]:g})", f"print c_{node}_load",
                  f"alter vh_{node} acmag = 0", f"alter vd_{phase} dc = 0", f"alter vd_dump dc = {vdd}"]

    # Replica G as the loop sees it, output held mid-window in the CR path
    lines += [f"alter vd_int_r dc = {vdd}", "alter vd_dump dc = 0",
              "alter vd_rev dc = 0", "op", "let tmp = i(vh_cr)", 'set i_up = "$&tmp"',
              f"alter vd_rev dc = {vdd}", "op", "let tmp = i(vh_cr)", 'set i_down = "$&tmp"',
              "let tmp = v(xdut.tap_hi) - v(xdut.tap_lo)", 'set vstep = "$&tmp"',
              "let g_replica = ($i_up - $i_down)/$vstep", "let i_replica_dc = ($i_up + $i_down)/2",
              "print g_replica i_replica_dc", ".endc"]
    return "\n".join(lines)


def instance(top_text):
    """xdut on the open top level, every port on a net of its own name."""
    match = re.search(r"^\.subckt causal_trim_open (.*(?:\n\+.*)*)", top_text, re.M)
    if not match:
        raise BenchError("no causal_trim_open header")
    ports = match.group(1).replace("\n+", " ").split()
    return "xdut " + " ".join("0" if port == "vss" else port for port in ports) + " causal_trim_open"


def sources(vdd, code, phases):
    lines = [f"vd_code{bit} d_code{bit} 0 dc {vdd if code >> bit & 1 else 0}" for bit in range(9)]
    lines += [f"vd_{name} d_{name} 0 dc {vdd * level}" for name, level in phases.items()]
    lines += ["vd_done d_done 0 dc 0", "vd_at_limit d_at_limit 0 dc 0"]
    lines += [f"vh_{node} {node} 0 dc 0.5 ac 0" for node in NODES + ["cr", "ct"]]
    lines += ["vh_iout iout 0 dc 0.5 ac 0"]
    lines += ["xplate plate 0 mim_x1", "vh_plate plate 0 dc 0 ac 0"]
    return "\n".join(lines)
