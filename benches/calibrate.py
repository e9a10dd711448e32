import os
import sys

from spicerun import BenchError, code_from_bits, cycles, deck, measures, run, environment

PERIOD = 50e-9
T_RST = 1.5e-6
T_STOP = 7.4e-6
PHASES_AFTER_DONE = {"rst_cap": 1, "int_r": 0, "int_t": 0, "dump": 1, "rev": 0, "strobe": 0}

TRAN = """
.param clock_pulses=0 t_rst={t_rst} itone=0 vrip=0 t_tone=1 t_rip=1
{stimulus}
.control
save v(rst_n) v(done) v(at_limit) v(bias_good_a) {bits} i(vsup)
tran 0.5n {t_stop} 0 2n
meas tran t_rst when v(rst_n)={half} rise=1
meas tran t_done when v(done)={half} rise=1
meas tran t_good when v(bias_good_a)={half} rise=1
{bit_measures}
meas tran at_limit_v find v(at_limit) at={t_end}
meas tran i_idle avg i(vsup) from={t_idle} to={t_end}
{walk}
.endc
"""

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
meas ac g40 find hdb at=40meg
let hn = hdb - g1
meas ac f3 when hn=-3.0103 fall=1
.endc
"""

RESET_CODE = 256


def bit_names():
    return [f"b{bit}" for bit in range(9)]


def tran_deck(vdd, stimulus):
    half = vdd / 2
    t_end = T_STOP - 20e-9
    bits = " ".join(f"v(xdut.code{bit})" for bit in range(9))
    bit_measures = "\n".join(f"meas tran b{bit} find v(xdut.code{bit}) at={t_end}" for bit in range(9))
    # The code under trial at each strobe, one bit period apart, ending on done.
    walk = ["let k = 0", "while k < 9",
            f"  let tk = t_done - (8 - k)*{7 * PERIOD} - 75n",
            "  let w = 0"]
    walk += [f"  meas tran wb{bit} find v(xdut.code{bit}) at=$&tk" for bit in range(9)]
    walk += ["  let w = " + " + ".join(f"(wb{bit} gt {half})*{1 << bit}" for bit in range(9)),
             '  echo "walk$&k = $&w"', "  let k = k + 1", "end"]
    body = TRAN.format(t_rst=T_RST, stimulus=stimulus, bits=bits, t_stop=T_STOP, half=half,
                       bit_measures=bit_measures, t_end=t_end, t_idle=t_end - 400e-9, walk="\n".join(walk))
    return deck("* calibrate: supply ramp, reset and SAR search on transistors", body)


def ac_deck(vdd, stimulus, code):
    sources = [f"vd_code{bit} d_code{bit} 0 dc {vdd if RESET_CODE >> bit & 1 else 0}" for bit in range(9)]
    sources += [f"vd_{name} d_{name} 0 dc {vdd * level}" for name, level in PHASES_AFTER_DONE.items()]
    sources += ["vd_done d_done 0 dc 0", "vd_at_limit d_at_limit 0 dc 0"]
    alters = [f"alter vd_code{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(9)]
    body = AC.format(stimulus=stimulus, sources="\n".join(sources), alters="\n".join(alters))
    return deck("* calibrate: response at the reset code and at the settled code", body, logic=False)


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

    log = run("calibrate_ac", ac_deck(vdd, stimulus, code))
    response = measures(log, ["g1_uncal", "f3_uncal", "g1", "g40", "f3"])

    print(f"code = {code}")
    print(f"at_limit = {int(values['at_limit_v'] > vdd / 2)}")
    print(f"settle_cycles = {settle}")
    print(f"fc_uncal_mhz = {response['f3_uncal'] / 1e6:.4f}")
    print(f"fc_mhz = {response['f3'] / 1e6:.4f}")
    print(f"gain_1mhz_db = {response['g1']:.4f}")
    print(f"atten_40mhz_db = {response['g1'] - response['g40']:.4f}")
    print(f"power_mw = {-values['i_idle'] * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
