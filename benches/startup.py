import sys

import calibrate
from spicerun import BenchError, code_from_bits, cycles, environment, measures, run

# The shortest ramp tried that sent the search off its code without the hold
# (12 us at tt, code 256 against 169; 10 us gave 192). The stop leaves room for
# the hold at ss_cold, where bias_good rises last.
SLOW_RAMP = 12e-6
SLOW_STOP = 20e-6
NORMAL_STOP = calibrate.T_STOP


def calibration(name, vdd, stimulus, t_stop):
    """Settled code, at_limit, cycles from rst_n and the bias_good rise of one transient."""
    # tran_deck reads its stop time from calibrate's module, so it is set
    # there before each deck is written.
    calibrate.T_STOP = t_stop
    log = run(name, calibrate.tran_deck(vdd, stimulus), minutes=30)
    values = measures(log, ["t_rst", "t_done", "t_good", "at_limit_v"] + calibrate.bit_names())
    code = code_from_bits([values[bit] for bit in calibrate.bit_names()], vdd)
    settle = cycles(values["t_rst"], values["t_done"], calibrate.PERIOD)
    return code, int(values["at_limit_v"] > vdd / 2), settle, values["t_good"]


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    stimulus = open("benches/stimulus.inc").read()
    slow = stimulus + f"\n.param t_ramp={SLOW_RAMP:g}\n"

    code, _, settle, _ = calibration("startup_normal", vdd, stimulus, NORMAL_STOP)
    slow_code, slow_limit, slow_settle, t_good = calibration("startup_slow", vdd, slow, SLOW_STOP)

    print(f"code = {code}")
    print(f"settle_cycles = {settle}")
    print(f"slow_ramp_us = {SLOW_RAMP * 1e6:g}")
    print(f"slow_code = {slow_code}")
    print(f"slow_at_limit = {slow_limit}")
    print(f"slow_settle_cycles = {slow_settle}")
    print(f"slow_good_vdd = {vdd * min(t_good / SLOW_RAMP, 1):.3f}")
    print(f"code_difference = {slow_code - code}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
