import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import calibrate
import spicerun


def test_hold_lead_is_reset_release_less_rise(capsys):
    calibrate.print_hold_lead("t_rst = 1.5e-06\nt_good = 8.25e-07\n")
    assert capsys.readouterr().out == "hold_lead_ns = 675.0\n"
    calibrate.print_hold_lead("t_rst = 1.5e-06\nt_good = 2.0e-06\n")
    assert capsys.readouterr().out == "hold_lead_ns = -500.0\n"


def test_hold_lead_without_a_rise_fails():
    with pytest.raises(spicerun.BenchError):
        calibrate.print_hold_lead("t_rst = 1.5e-06\n")
    with pytest.raises(spicerun.BenchError):
        calibrate.print_hold_lead("t_rst = 1.5e-06\nt_good = failed\n")
