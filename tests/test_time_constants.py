import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import time_constants as tc

KNOWN = [0.382683, 1.08239, 1.57716, 1.53073]


def test_known_time_constants_in_order():
    t = tc.solve(tc.butterworth(4))
    assert t == pytest.approx(KNOWN, abs=6e-6)


def test_rebuilt_polynomial_is_butterworth():
    t = tc.solve(tc.butterworth(4))
    assert tc.denominator(t) == pytest.approx([1, 2.613126, 3.414214, 2.613126, 1], abs=1e-6)


def test_second_order_reference():
    assert tc.butterworth(2) == pytest.approx([1, 2 ** 0.5, 1])


def test_exchanged_s2_and_s3_coefficients_fail():
    a4, a3, a2, a1, a0 = tc.butterworth(4)
    with pytest.raises(tc.DesignError):
        tc.solve([a4, a2, a3, a1, a0])


def test_exchanged_t2_and_t4_fail():
    t1, t2, t3, t4 = tc.solve(tc.butterworth(4))
    with pytest.raises(tc.DesignError, match="s\\^2"):
        tc.check((t1, t4, t3, t2), tc.butterworth(4))


def test_reversed_time_constants_fail():
    with pytest.raises(tc.DesignError):
        tc.check(tuple(reversed(tc.solve(tc.butterworth(4)))), tc.butterworth(4))


def test_capacitors_from_transconductance():
    point = tc.load(ROOT / "design" / "filter.toml")
    values = tc.capacitors(tc.solve(tc.butterworth(4)), point)
    assert values["C1"] == pytest.approx(2.4363e-12, rel=1e-4)
    assert values["C2"] == pytest.approx(6.8908e-12, rel=1e-4)
    assert values["C3"] == pytest.approx(10.0407e-12, rel=1e-4)
    assert values["C4"] == pytest.approx(9.7451e-12, rel=1e-4)
    assert values["CR"] == values["CT"] == pytest.approx(4.0e-12, rel=1e-9)


def test_capacitors_scale_with_transconductance():
    point = tc.load(ROOT / "design" / "filter.toml")
    t = tc.solve(tc.butterworth(4))
    low = tc.capacitors(t, point)
    high = tc.capacitors(t, dict(point, transconductance_s=2 * point["transconductance_s"]))
    assert high["C3"] / low["C3"] == pytest.approx(2)
    assert high["CR"] / low["CR"] == pytest.approx(2)


@pytest.mark.parametrize("name", ["absent.toml", "filter_garbled.toml", "filter_missing_period.toml",
                                  "filter_text_value.toml"])
def test_bad_design_point_fails(name):
    with pytest.raises(tc.DesignError):
        tc.load(CASES / name)


def test_command_exits_non_zero_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "time_constants.py"),
                           str(CASES / "filter_garbled.toml")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "filter_garbled.toml" in done.stderr


def ideal_terms(lag_degrees=0.0):
    return {
        "plate_f": 100e-15, "parasitic_f": [0.0] * 4, "capacitor_load_f": 0.0, "capacitor_plates": 40,
        "replica_balance_pct": 0.0, "forward_ratio": [1.0] * 4, "forward_phase_deg": [-lag_degrees] * 4,
        "feedback_pct": [0.0] * 4, "feedback_phase_deg": [-lag_degrees] * 4, "node_gr": [1e9] * 4,
        "cdu_gain_n": 1.0, "cdu_phase_n_deg": 0.0, "phase_frequency_hz": 10e6, "ladder_ratio": 10.0,
    }


def test_ideal_terms_give_the_ideal_totals():
    point = tc.load(ROOT / "design" / "filter.toml")
    t = tc.solve(tc.butterworth(4))
    totals, g = tc.fit_totals(t, point, ideal_terms())
    assert g == pytest.approx(400e-6, rel=1e-9)
    ideal = tc.capacitors(t, point)
    assert list(totals) == pytest.approx([ideal[f"C{k}"] for k in range(1, 5)], rel=1e-3)
    assert tc.cutoff_of(totals, g, ideal_terms()) == pytest.approx(10e6, rel=1e-3)


def test_lag_is_made_up_with_larger_totals():
    point = tc.load(ROOT / "design" / "filter.toml")
    t = tc.solve(tc.butterworth(4))
    ideal = tc.capacitors(t, point)
    lagging = ideal_terms(lag_degrees=2.0)
    assert tc.cutoff_of([ideal[f"C{k}"] for k in range(1, 5)], 400e-6, lagging) > 10.3e6
    totals, g = tc.fit_totals(t, point, lagging)
    assert tc.cutoff_of(totals, g, lagging) == pytest.approx(10e6, rel=5e-3)
    assert sum(totals) > sum(ideal[f"C{k}"] for k in range(1, 5))


def test_replica_balance_scales_the_settled_g():
    point = tc.load(ROOT / "design" / "filter.toml")
    terms = dict(ideal_terms(), replica_balance_pct=-5.0, capacitor_load_f=1e-12, ladder_ratio=9.0)
    assert tc.replica_g(point, terms) == pytest.approx(9 / 2 * 5e-12 / 50e-9 * 0.95, rel=1e-9)


def test_plates_are_totals_less_parasitics():
    terms = dict(ideal_terms(), parasitic_f=[0.5e-12, 0.0, 0.0, 1e-12])
    assert tc.plates([2.0e-12, 1.0e-12, 1.04e-12, 1.5e-12], terms) == [15, 10, 10, 5]


@pytest.mark.parametrize("name", ["filter_garbled.toml", "filter_terms_short.toml", "filter_terms_text_value.toml",
                                  "absent.toml"])
def test_bad_terms_fail(name):
    with pytest.raises(tc.DesignError):
        tc.load_terms(CASES / name)


def test_designed_time_constants_of_ideal_terms():
    tau = tc.designed_time_constants(CASES / "filter_terms_ideal.toml")
    assert tau == pytest.approx([t / (2 * math.pi * 10e6) for t in KNOWN], rel=1e-3)


def test_weak_n_path_shortens_node_1_alone():
    point = tc.load(CASES / "filter_terms_ideal.toml")
    terms = dict(tc.load_terms(CASES / "filter_terms_ideal.toml"), cdu_gain_n=0.5)
    totals, g = tc.fit_totals(tc.solve(tc.butterworth(4)), point, terms)
    ideal = tc.capacitors(tc.solve(tc.butterworth(4)), point)
    assert totals[0] == pytest.approx(ideal["C1"] / 2, rel=1e-3)
    assert totals[2] == pytest.approx(ideal["C3"], rel=1e-3)


def test_capacitor_plates_leave_out_the_load_and_follow_the_balance():
    point = tc.load(ROOT / "design" / "filter.toml")
    terms = ideal_terms()
    assert tc.capacitor_plates(point, terms) == 40
    terms["capacitor_load_f"] = 400e-15
    assert tc.capacitor_plates(point, terms) == 36
    terms["replica_balance_pct"] = -2.0
    assert tc.capacitor_plates(point, terms) == 37
