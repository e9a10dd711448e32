import cmath
import math
import sys
import tomllib
from pathlib import Path

import numpy

ORDER = 4
KEYS = ["cutoff_hz", "transconductance_s", "clock_period_s", "ladder_ratio", "unit_plate_f"]
TERMS = {
    "plate_f": 1, "parasitic_f": 4, "capacitor_load_f": 1, "capacitor_plates": 1, "replica_balance_pct": 1,
    "forward_ratio": 4, "forward_phase_deg": 4, "feedback_pct": 4, "feedback_phase_deg": 4,
    "node_gr": 4, "cdu_gain_n": 1, "cdu_phase_n_deg": 1, "phase_frequency_hz": 1, "ladder_ratio": 1,
}
FIT_FREQUENCIES = numpy.arange(0.5e6, 20.01e6, 0.5e6)
TOLERANCE = 1e-6


class DesignError(ValueError):
    pass


# POLYNOMIALS, HIGHEST POWER FIRST

def butterworth(order):
    """Denominator with unit DC gain and poles on the unit circle."""
    coefficients = [1.0 + 0j]
    for k in range(order):
        pole = cmath.exp(1j * math.pi * (2 * k + order + 1) / (2 * order))
        coefficients = [a - pole * b for a, b in zip(coefficients + [0], [0] + coefficients)]
    scale = coefficients[-1]
    return [(c / scale).real for c in coefficients]


def magnitude_squared(coefficients, omega):
    value = sum(c * (1j * omega) ** power for power, c in enumerate(reversed(coefficients)))
    return abs(value) ** 2


def require_butterworth(coefficients):
    """|D(jw)|^2 = 1 + w^2n at every test frequency, or DesignError."""
    order = len(coefficients) - 1
    for omega in (0.25, 0.5, 0.8, 1.0, 1.3, 2.0, 4.0):
        expected = 1 + omega ** (2 * order)
        if abs(magnitude_squared(coefficients, omega) / expected - 1) > TOLERANCE:
            raise DesignError(f"not a Butterworth denominator (|D(j{omega})|^2 off)")


# MULTIPLE-LOOP FEEDBACK, F11 = F12 = F23 = F34 = 1

def denominator(t):
    t1, t2, t3, t4 = t
    return [t1 * t2 * t3 * t4, t2 * t3 * t4, t1 * t2 + t1 * t4 + t3 * t4, t2 + t4, 1.0]


def solve(coefficients):
    """t1 to t4 of the structure that realises the given Butterworth denominator."""
    if len(coefficients) != ORDER + 1:
        raise DesignError(f"expected {ORDER + 1} coefficients, got {len(coefficients)}")
    require_butterworth(coefficients)
    a4, a3, a2, a1, _ = coefficients

    t1 = a4 / a3
    t3_t4 = a2 - t1 * a1
    if t3_t4 <= 0:
        raise DesignError("no positive t3 t4 for this denominator")
    t2 = a3 / t3_t4
    t4 = a1 - t2
    if t4 <= 0:
        raise DesignError("no positive t4 for this denominator")
    t = (t1, t2, t3_t4 / t4, t4)
    check(t, coefficients)
    return t


def check(t, coefficients):
    """The rebuilt denominator equals the target, or DesignError."""
    for power, (rebuilt, target) in enumerate(zip(reversed(denominator(t)), reversed(coefficients))):
        if abs(rebuilt - target) > TOLERANCE * max(1.0, abs(target)):
            raise DesignError(f"s^{power} coefficient rebuilt as {rebuilt:.6f}, target {target:.6f}")


# CAPACITORS

def load(path):
    try:
        point = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error
    missing = [key for key in KEYS if key not in point]
    if missing:
        raise DesignError(f"{path}: missing " + ", ".join(missing))
    for key in KEYS:
        value = point[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DesignError(f"{path}: {key} must be a positive number, not {value!r}")
    return {key: float(point[key]) for key in KEYS}


def capacitors(t, point):
    """Node totals C1 to C4, parasitics included, and CR = CT, in farads."""
    g = point["transconductance_s"]
    values = {f"C{k + 1}": tau * g / (2 * math.pi * point["cutoff_hz"]) for k, tau in enumerate(t)}
    # The loop balances when 2 G dVin T / C equals vth - vrst.
    values["CR"] = values["CT"] = 2 * g * point["clock_period_s"] / point["ladder_ratio"]
    return values


# PLATES FROM THE MEASURED TERMS

def load_terms(path):
    """The [terms] table: every key present, lists of the right length, all numbers."""
    try:
        terms = tomllib.loads(Path(path).read_text()).get("terms")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: {error}") from error
    if not isinstance(terms, dict):
        raise DesignError(f"{path}: no [terms] table")
    for key, length in TERMS.items():
        value = terms.get(key)
        values = value if isinstance(value, list) else [value]
        if value is None or len(values) != length or isinstance(value, list) != (length > 1):
            raise DesignError(f"{path}: terms.{key} must be {length} number(s)")
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in values):
            raise DesignError(f"{path}: terms.{key} must be numbers, not {value!r}")
    return terms


def replica_g(point, terms):
    """G that the loop settles at: the measured ladder ratio/2 C_R / T, moved by the windows' balance term."""
    c_r = terms["capacitor_plates"] * terms["plate_f"] + terms["capacitor_load_f"]
    return terms["ladder_ratio"] / 2 * c_r / point["clock_period_s"] * (1 + terms["replica_balance_pct"] / 100)


def capacitor_plates(point, terms):
    """CR's and CT's plates for the design G, their measured load and the windows' balance taken off."""
    total = 2 * point["transconductance_s"] * point["clock_period_s"] / (
        terms["ladder_ratio"] * (1 + terms["replica_balance_pct"] / 100))
    return round((total - terms["capacitor_load_f"]) / terms["plate_f"])


def response(frequencies, totals, g, terms):
    """Output over input current of the node equations with the measured copies, losses and lags."""
    omega_phase = 2 * math.pi * terms["phase_frequency_hz"]
    delay = lambda degrees: -math.radians(degrees) / omega_phase
    forward = [g * ratio for ratio in terms["forward_ratio"]]
    feedback = [f * (1 + pct / 100) for f, pct in zip(forward, terms["feedback_pct"])]
    loss = [forward[0] / gr for gr in terms["node_gr"]]
    out = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        gf = [a * cmath.exp(-s * delay(d)) for a, d in zip(forward, terms["forward_phase_deg"])]
        gb = [a * cmath.exp(-s * delay(d)) for a, d in zip(feedback, terms["feedback_phase_deg"])]
        gain_n = terms["cdu_gain_n"] * cmath.exp(-s * delay(terms["cdu_phase_n_deg"]))
        y = [s * c + l for c, l in zip(totals, loss)]
        matrix = numpy.array([
            [y[0] + gain_n * gb[0], gain_n * gb[1], 0, 0],
            [-gf[0], y[1], gb[2], 0],
            [0, -gf[1], y[2], gb[3]],
            [0, 0, -gf[2], y[3]],
        ], dtype=complex)
        nodes = numpy.linalg.solve(matrix, numpy.array([1, 0, 0, 0], dtype=complex))
        out.append(gf[3] * nodes[3])
    return numpy.array(out)


def shape_error_db(totals, g, terms, cutoff):
    reference = abs(response([cutoff / 100], totals, g, terms)[0])
    gain = 20 * numpy.log10(abs(response(FIT_FREQUENCIES, totals, g, terms)) / reference)
    ideal = -10 * numpy.log10(1 + (FIT_FREQUENCIES / cutoff) ** 8)
    return gain - ideal


def fit_totals(t, point, terms, iterations=30):
    """Node totals whose response with the measured terms is the Butterworth one, by Gauss-Newton."""
    g = replica_g(point, terms)
    cutoff = point["cutoff_hz"]
    scale = numpy.log(numpy.array([tau * g / (2 * math.pi * cutoff) for tau in t]))
    for _ in range(iterations):
        error = shape_error_db(numpy.exp(scale), g, terms, cutoff)
        jacobian = numpy.empty((len(error), 4))
        for k in range(4):
            step = numpy.zeros(4)
            step[k] = 1e-4
            jacobian[:, k] = (shape_error_db(numpy.exp(scale + step), g, terms, cutoff) - error) / 1e-4
        change = numpy.linalg.lstsq(jacobian, -error, rcond=None)[0]
        scale += change
        if numpy.max(numpy.abs(change)) < 1e-7:
            break
    else:
        raise DesignError("the node totals did not converge")
    return numpy.exp(scale), g


def cutoff_of(totals, g, terms):
    """-3 dB frequency of the node equations, by bisection between 1 and 40 MHz."""
    reference = abs(response([1e5], totals, g, terms)[0])
    low, high = 1e6, 40e6
    for _ in range(60):
        middle = (low + high) / 2
        if abs(response([middle], totals, g, terms)[0]) / reference > 10 ** (-3.0103 / 20):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def plates(totals, terms):
    return [round((c - p) / terms["plate_f"]) for c, p in zip(totals, terms["parasitic_f"])]


def designed_time_constants(path):
    """Each node's time constant at the settled G, as the node totals fitted to the terms set it."""
    point = load(path)
    terms = load_terms(path)
    totals, g = fit_totals(solve(butterworth(ORDER)), point, terms)
    ratio = terms["forward_ratio"]
    charging = [g * ratio[0] * (1 + terms["feedback_pct"][0] / 100) * terms["cdu_gain_n"],
                g * ratio[0], g * ratio[1], g * ratio[2]]
    return [total / current for total, current in zip(totals, charging)]


def main(argv):
    path = argv[1] if len(argv) > 1 else "design/filter.toml"
    point = load(path)
    coefficients = butterworth(ORDER)
    t = solve(coefficients)

    print("denominator  " + "  ".join(f"{c:.6f}" for c in coefficients))
    print("rebuilt      " + "  ".join(f"{c:.6f}" for c in denominator(t)))
    for k, tau in enumerate(t):
        print(f"t{k + 1} = {tau:.6f}")
    for name, value in capacitors(t, point).items():
        print(f"{name} = {value * 1e12:.3f} pF  ({value / point['unit_plate_f']:.1f} plates)")

    terms = load_terms(path)
    totals, g = fit_totals(t, point, terms)
    counts = plates(totals, terms)
    drawn = [n * terms["plate_f"] + p for n, p in zip(counts, terms["parasitic_f"])]
    print(f"CR and CT for {point['transconductance_s'] * 1e6:.0f} uS: {capacitor_plates(point, terms)} plates")
    print(f"settled G = {g * 1e6:.1f} uS with {terms['capacitor_plates']} plates on CR and CT")
    for k, (total, parasitic, count) in enumerate(zip(totals, terms["parasitic_f"], counts)):
        ideal = t[k] * g / (2 * math.pi * point["cutoff_hz"])
        print(f"node {k + 1}: total {total * 1e12:.3f} pF ({100 * (total / ideal - 1):+.1f} % for the terms), "
              f"parasitic {parasitic * 1e12:.3f} pF, {count} plates")
    print(f"cutoff with these plates = {cutoff_of(drawn, g, terms) / 1e6:.3f} MHz")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DesignError as error:
        print(f"time_constants: {error}", file=sys.stderr)
        sys.exit(1)
