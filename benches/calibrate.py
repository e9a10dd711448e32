import math
import sys
from pathlib import Path

import core_nodes
from spicerun import BenchError, code_from_bits, cycles, deck, environment, levels, measures, operating_point, run, warm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import time_constants  # noqa: E402

PERIOD = 50e-9
T_RST = 1.5e-6
T_STOP = 9.2e-6
BIT_CYCLES = 11
PHASES_AFTER_DONE = {"rst_cap": 1, "int_r": 0, "int_t": 0, "dump": 1, "rev": 0, "strobe": 0}

TRAN = """
.param clock_pulses=0 t_rst={t_rst} itone=0 vrip=0 t_tone=1 t_rip=1
{stimulus}
.control
save v(rst_n) v(done) v(at_limit) v(bias_good_a) {bits} i(vsup) v(d_strobe) v(d_int_r) v(xdut.cr) v(xdut.ct) {lines}
tran 0.5n {t_stop} 0 2n
meas tran t_rst when v(rst_n)={half} rise=1
meas tran t_done when v(done)={half} rise=1
meas tran t_good when v(bias_good_a)={half} rise=1
{bit_measures}
meas tran at_limit_v find v(at_limit) at={t_end}
meas tran i_idle avg i(vsup) from={t_idle} to={t_end}
{walk}
{trials}
.endc
"""

# SUPPLY, REFERENCE, HELD CLOCK AND RESET, AND THE NORTON INPUT
QUIET = """vsup vdd 0 dc {vdd}
iref vdd iref 10u
vclk clk 0 dc 0
vrstn rst_n 0 dc 0
rsrc nin 0 100k
csrc nin 0 0.2p
cblk nin iin 10n"""

# Each trial from its own operating point: caps released at 10 ns, CR window,
# dump with the input reversed, CT window, strobe at 160 ns. The edges take
# 50 ps, as the logic's output bridges give them, because the switches'
# charge moves the decision by some 50 uV between 50 and 100 ps edges.
TRIALS = """
.param clock_pulses=0 t_rst=0 itone=0 vrip=0 t_tone=1 t_rip=1
{quiet}
rload iout vload 1k
cload iout 0 0.5p
vload vload 0 0.5
{codes}
vd_rst_cap d_rst_cap 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vd_int_r d_int_r 0 pwl(0 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0)
vd_dump d_dump 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 60n 0 60.05n {vdd} 110n {vdd} 110.05n 0 160n 0 160.05n {vdd})
vd_rev d_rev 0 pwl(0 0 60n 0 60.05n {vdd} 160n {vdd} 160.05n 0)
vd_int_t d_int_t 0 pwl(0 0 110n 0 110.05n {vdd} 160n {vdd} 160.05n 0)
vd_strobe d_strobe 0 pwl(0 0 160n 0 160.05n {vdd})
vd_done d_done 0 dc 0
vd_at_limit d_at_limit 0 dc 0
{instance}
.control
save v(xdut.cr) v(xdut.ct) {lines}
{runs}
.endc
"""

# Bias and reference lines compared 2 ns ahead of each CR window's opening,
# clear of the kick that the reset switches' release gives vrst and vth
LINES = ["ibias", "xcore.vbnr", "xcore.vbpr", "xcore.vbsr", "xcore.vcp", "xcore.vcn", "rep_inn",
         "vcm", "vrst", "vth", "tap_hi", "tap_lo"]

AC = """
.param clock_pulses=0 t_rst=0 itone=0 vrip=0 t_tone=1 t_rip=1
{stimulus}
{sources}
.control
ac dec 50 100k 100meg
let hdb = db(i(vload))
meas ac g1_uncal find hdb at=1meg
meas ac g40_uncal find hdb at=40meg
let hn = hdb - g1_uncal
meas ac f3_uncal when hn=-3.0103 fall=1
{alters}
ac dec 50 100k 100meg
let hdb = db(i(vload))
meas ac g1 find hdb at=1meg
meas ac g5 find hdb at=5meg
meas ac g20 find hdb at=20meg
meas ac g40 find hdb at=40meg
let hn = hdb - g1
meas ac f3 when hn=-3.0103 fall=1
* Phase against the current into the input pin, so that the bench's DC block
* and source resistance (1.6 ns at tt) stay out of the group delay
let phase = cph(i(vload)/i(vin_meas))
meas ac phase_100k find phase at=100k
meas ac phase_200k find phase at=200k
let input_r = real(v(iin)/i(vin_meas))
meas ac input_r_1meg find input_r at=1meg
.endc
"""

RESET_CODE = 256
CUTOFF = 10e6
BUTTERWORTH_A1 = 2.613126
PHASES_NODES = {"rst_cap": 0, "int_r": 0, "int_t": 0, "dump": 1, "rev": 0, "strobe": 0}

NODES = """
{quiet}
{sources}
{instance}
{control}
"""


def bit_names():
    return [f"b{bit}" for bit in range(9)]


def tran_deck(vdd, stimulus):
    half = vdd / 2
    t_end = T_STOP - 20e-9
    bits = " ".join(f"v(xdut.code{bit})" for bit in range(9))
    bit_measures = "\n".join(f"meas tran b{bit} find v(xdut.code{bit}) at={t_end}" for bit in range(9))
    # The code under trial at each strobe, one bit period apart, ending on done.
    walk = ["let k = 0", "while k < 9",
            f"  let tk = t_done - (8 - k)*{BIT_CYCLES * PERIOD} - 75n",
            "  let w = 0"]
    walk += [f"  meas tran wb{bit} find v(xdut.code{bit}) at=$&tk" for bit in range(9)]
    walk += ["  let w = " + " + ".join(f"(wb{bit} gt {half})*{1 << bit}" for bit in range(9)),
             '  echo "walk$&k = $&w"', "  let k = k + 1", "end"]
    # Decision voltage 1 ns ahead of each strobe, and the lines as each CR window opens
    trials = ["let compared = v(xdut.cr) - v(xdut.ct)", "let swing_r = v(xdut.cr) - v(xdut.vrst)",
              "let swing_t = v(xdut.vth) - v(xdut.ct)"]
    for k in range(9):
        trials += [f"meas tran t_strobe{k} when v(d_strobe)={half} rise={k + 1}",
                   f"meas tran t_open{k} when v(d_int_r)={half} rise={k + 1}",
                   f"let t_before = t_strobe{k} - 1e-9",
                   f"meas tran decision{k} find compared at=$&t_before"]
        trials.append(f"let t_line = t_open{k} - 2e-9")
        trials += [f"meas tran line{k}_{index} find v(xdut.{line}) at=$&t_line" for index, line in enumerate(LINES)]
    trials += ["meas tran swing_cr find swing_r at=$&t_before", "meas tran swing_ct find swing_t at=$&t_before"]
    lines = " ".join(f"v(xdut.{line})" for line in LINES)
    body = TRAN.format(t_rst=T_RST, stimulus=stimulus, bits=bits, t_stop=T_STOP, half=half, lines=lines,
                       bit_measures=bit_measures, t_end=t_end, t_idle=t_end - 400e-9, walk="\n".join(walk),
                       trials="\n".join(trials))
    return deck("* calibrate: supply ramp, reset and SAR search on transistors", body)


def code_alters(vdd, code):
    """alter lines that set the code sources to a code."""
    return [f"alter vd_code{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(9)]


def ac_deck(vdd, stimulus, code):
    sources = [f"vd_code{bit} d_code{bit} 0 dc {vdd if RESET_CODE >> bit & 1 else 0}" for bit in range(9)]
    sources += [f"vd_{name} d_{name} 0 dc {vdd * level}" for name, level in PHASES_AFTER_DONE.items()]
    sources += ["vd_done d_done 0 dc 0", "vd_at_limit d_at_limit 0 dc 0"]
    alters = code_alters(vdd, code)
    body = AC.format(stimulus=stimulus, sources="\n".join(sources), alters="\n".join(alters))
    return deck("* calibrate: response at the reset code and at the settled code", body, logic=False)


def trials_deck(vdd, codes):
    """The logic's trial codes, each run alone from its own operating point."""
    sources = [f"vd_code{bit} d_code{bit} 0 dc 0" for bit in range(9)]
    instance = ["xdut vdd 0 iin iout iref clk rst_n done at_limit clk_a rstn_a cmp_a bias_good_a",
                "+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8",
                "+ d_rst_cap d_int_r d_int_t d_dump d_rev d_strobe d_done d_at_limit causal_trim"]
    runs = []
    for k, code in enumerate(codes):
        runs += code_alters(vdd, code)
        runs += ["tran 0.2n 161n 0 5n", "let compared = v(xdut.cr) - v(xdut.ct)",
                 f"meas tran own{k} find compared at=159n"]
        runs += [f"meas tran own{k}_{index} find v(xdut.{line}) at=8n" for index, line in enumerate(LINES)]
    body = TRIALS.format(quiet=QUIET.format(vdd=vdd), vdd=vdd, codes="\n".join(sources), instance="\n".join(instance),
                         lines=" ".join(f"v(xdut.{line})" for line in LINES), runs="\n".join(runs))
    return deck("* calibrate: each trial of the search from its own operating point", body, logic=False)


def nodes_deck(vdd, code):
    upper = levels()
    core, top = "design/cdcta_core.spice", "design/causal_trim.spice"
    core_text = upper.get(core) or core_nodes.subcircuit(Path(environment("SIGNOFF_NETLIST")).read_text(), "cdcta_core")
    counts = core_nodes.plates(core_text)
    opened = core_nodes.open_core(core_text, upper[top])
    del upper[top]
    upper[core] = opened
    body = NODES.format(quiet=QUIET.format(vdd=vdd), sources=core_nodes.sources(vdd, code, PHASES_NODES),
                        instance=core_nodes.instance(opened), control=core_nodes.control(vdd))
    return deck("* calibrate: node admittances, capacitor loads and replica G at the settled code",
                body, logic=False, upper=upper), counts


def butterworth_db(frequency):
    return -10 * math.log10(1 + (frequency / CUTOFF) ** 8)


def print_hold_lead(log):
    """How long before the reset release the start-up hold lets go."""
    values = measures(log, ["t_rst", "t_good"])
    print(f"hold_lead_ns = {(values['t_rst'] - values['t_good']) * 1e9:.1f}")


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    stimulus = open("benches/stimulus.inc").read()

    log = run("calibrate_tran", tran_deck(vdd, stimulus))
    values = measures(log, ["t_rst", "t_done", "at_limit_v", "i_idle"] + bit_names())
    code = code_from_bits([values[name] for name in bit_names()], vdd)
    settle = cycles(values["t_rst"], values["t_done"], PERIOD)
    print_hold_lead(log)
    for line in log.splitlines():
        if line.startswith("walk"):
            print(line)

    walked = measures(log, [f"walk{k}" for k in range(9)])
    walk = [int(walked[f"walk{k}"]) for k in range(9)]
    trial_names = [f"decision{k}" for k in range(9)]
    trial_names += [f"line{k}_{index}" for k in range(9) for index in range(len(LINES))]
    logic_trials = measures(log, trial_names + ["swing_cr", "swing_ct"])
    # One operating point by gmin stepping at the settled code; its node
    # voltages start every later operating point of this run as nodesets.
    settled_nodes = operating_point("calibrate_op", trials_deck(vdd, [code]), code_alters(vdd, code))
    own = measures(run("calibrate_trials", warm(trials_deck(vdd, walk), settled_nodes)),
                   [f"own{k}" for k in range(9)] + [f"own{k}_{index}" for k in range(9) for index in range(len(LINES))])
    decision_error = [logic_trials[f"decision{k}"] - own[f"own{k}"] for k in range(9)]
    line_error = {line: max((logic_trials[f"line{k}_{index}"] - own[f"own{k}_{index}"] for k in range(9)), key=abs)
                  for index, line in enumerate(LINES)}

    log = run("calibrate_ac", warm(ac_deck(vdd, stimulus, code), settled_nodes))
    response = measures(log, ["g1_uncal", "f3_uncal", "g1", "g5", "g20", "g40", "f3", "phase_100k", "phase_200k",
                              "input_r_1meg"])
    delay = -(response["phase_200k"] - response["phase_100k"]) / (2 * math.pi * 100e3)

    text, counts = nodes_deck(vdd, code)
    log = run("calibrate_nodes", warm(text, settled_nodes))
    names = ["c_plate", "c_cr_load", "c_ct_load", "g_replica", "i_replica_dc", "ladder", "step",
             "nsum_level", "nsum_residual"]
    names += [f"y_{into}_{driven}_{int(f / 1e3)}k_{part}" for into in core_nodes.HELD
              for driven in core_nodes.NODES for f in core_nodes.FREQUENCIES for part in ("re", "im")]
    design = time_constants.designed_time_constants("design/filter.toml")
    terms = core_nodes.figures(measures(log, names), counts, PERIOD, CUTOFF, design)

    # The replica's reading of each kind of unit enters the plates as a designed term
    ratio = time_constants.load_terms("design/filter.toml")["forward_ratio"]
    for name, pair in (("gm12", ratio[0:2]), ("gm34", ratio[2:4])):
        designed = 100 * (2 / sum(pair) - 1)
        terms[f"replica_{name}_term_error_pct"] = terms[f"replica_vs_{name}_pct"] - designed

    print(f"code = {code}")
    print(f"at_limit = {int(values['at_limit_v'] > vdd / 2)}")
    print(f"settle_cycles = {settle}")
    print(f"fc_uncal_mhz = {response['f3_uncal'] / 1e6:.4f}")
    print(f"fc_mhz = {response['f3'] / 1e6:.4f}")
    print(f"gain_1mhz_db = {response['g1']:.4f}")
    print(f"atten_40mhz_db = {response['g1'] - response['g40']:.4f}")
    print(f"power_mw = {-values['i_idle'] * vdd * 1e3:.4f}")
    print(f"shape_5mhz_db = {response['g5'] - response['g1'] - butterworth_db(5e6):.4f}")
    print(f"shape_20mhz_db = {response['g20'] - response['g1'] - butterworth_db(20e6):.4f}")
    print(f"group_delay_ns = {delay * 1e9:.3f}")
    print(f"group_delay_error_pct = {100 * (delay * 2 * math.pi * CUTOFF / BUTTERWORTH_A1 - 1):.3f}")
    print(f"input_resistance_ohm = {response['input_r_1meg']:.2f}")
    for k, error in enumerate(decision_error):
        print(f"trial{k}_error_mv = {error * 1e3:.4f}")
    print(f"trial_error_max_mv = {max(map(abs, decision_error)) * 1e3:.4f}")
    print(f"swing_cr_mv = {logic_trials['swing_cr'] * 1e3:.3f}")
    print(f"swing_ct_mv = {logic_trials['swing_ct'] * 1e3:.3f}")
    for line, error in line_error.items():
        print(f"line_error_{line.split('.')[-1]}_mv = {error * 1e3:.4f}")
    for name, value in terms.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, time_constants.DesignError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
