import cmath
import math
import sys
import tomllib
from pathlib import Path

ORDER = 4
KEYS = ["cutoff_hz", "transconductance_s", "clock_period_s", "ladder_ratio", "unit_plate_f"]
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


if __name__ == "__main__":
    try:
        main(sys.argv)
    except DesignError as error:
        print(f"time_constants: {error}", file=sys.stderr)
        sys.exit(1)
