import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import spectrum
import spicerun


def tone(time, amplitude, distortion):
    phase = 2 * math.pi * 1e6 * time
    return amplitude * (numpy.sin(phase) + sum(level * numpy.sin((k + 2) * phase) for k, level in enumerate(distortion)))


def test_thd_of_known_harmonics():
    time = numpy.sort(numpy.random.default_rng(1).uniform(0, 6e-6, 20000))
    signal = tone(time, 20e-6, [0.01, 0.005])
    amplitudes = spectrum.harmonics(time, signal, 1e6, 1e-6, 4)
    assert abs(abs(amplitudes[0]) - 20e-6) < 2e-9
    assert spectrum.thd_dbc(amplitudes) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.005)), abs=0.05)


def test_gain_doubles_with_amplitude():
    time = numpy.linspace(0, 6e-6, 30001)
    small = abs(spectrum.harmonics(time, tone(time, 10e-6, []), 1e6, 1e-6, 4)[0])
    large = abs(spectrum.harmonics(time, tone(time, 20e-6, []), 1e6, 1e-6, 4)[0])
    assert large / small == pytest.approx(2, rel=1e-4)


def test_rejection_of_a_known_disturbance():
    clean = 20e-6 + 0j
    assert spectrum.rejection_db(clean, clean + 0.2e-6j) == pytest.approx(40, abs=1e-6)
    assert spectrum.rejection_db(clean, clean - 2e-6) == pytest.approx(20, abs=1e-6)


def test_window_outside_the_waveform_fails():
    time = numpy.linspace(0, 2e-6, 1000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(time, numpy.sin(time), 1e6, 1e-6, 4)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.load(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time iout\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.load(garbled)


def test_code_from_bits_is_lsb_first():
    assert spicerun.code_from_bits([1.2, 0, 0, 0, 0, 0, 0, 0, 0], 1.2) == 1
    assert spicerun.code_from_bits([0, 0, 0, 0, 0, 0, 0, 0, 1.2], 1.2) == 256
    with pytest.raises(spicerun.BenchError):
        spicerun.code_from_bits([0.6] + [0] * 8, 1.2)


def test_cycles_and_measures():
    assert spicerun.cycles(1.5e-6, 1.5e-6 + 98 * 50e-9, 50e-9) == 98
    with pytest.raises(spicerun.BenchError):
        spicerun.cycles(2e-6, 1e-6, 50e-9)
    log = "t_done              =  6.350213e-06\nb0 = 1.2\n"
    assert spicerun.measures(log, ["t_done", "b0"]) == {"t_done": 6.350213e-06, "b0": 1.2}
    with pytest.raises(spicerun.BenchError):
        spicerun.measures(log, ["t_rst"])
    with pytest.raises(spicerun.BenchError):
        spicerun.measures("b0 = garbage\n", ["b0"])


WRNODEV = """* Intermediate Transient Solution
* Circuit: * calibrate
* Recorded at simulation time: 0
.ic v(vdd) = 1.2
.ic v(xdut.vcm) = 0.534653
.ic v(xdut.xcore.n1) = -2.5e-05
"""


def test_nodesets_from_written_node_voltages():
    lines = spicerun.nodesets(WRNODEV).splitlines()
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.vcm)=0.534653", ".nodeset v(xdut.xcore.n1)=-2.5e-05"]


def test_malformed_or_empty_node_voltages_fail():
    for garbled in (WRNODEV + ".ic v(xdut.vrst) = \n", WRNODEV + ".ic v(xdut.vrst) = 0.4x\n",
                    WRNODEV + "v(xdut.vrst) = 0.4\n", WRNODEV + ".ic v(xdut.vrst) = nan\n",
                    "* Recorded at simulation time: 0\n"):
        with pytest.raises(spicerun.BenchError):
            spicerun.nodesets(garbled)


def test_nodesets_go_ahead_of_the_end():
    deck = "* title\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    assert spicerun.warm(deck, ".nodeset v(a)=0.5") == "* title\nr1 a 0 1k\n.control\nop\n.endc\n.nodeset v(a)=0.5\n.option sparse\n.end\n"
    with pytest.raises(spicerun.BenchError):
        spicerun.warm("* title\nr1 a 0 1k\n", ".nodeset v(a)=0.5")


def test_operating_point_deck_replaces_the_control_block(tmp_path, monkeypatch):
    written = {}

    def fake_run(name, content, minutes=20):
        written[name] = content
        (tmp_path / f"{name}.ic").write_text(WRNODEV)
        return ""

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(spicerun, "run", fake_run)
    nodes = spicerun.operating_point("warm", "* t\nv1 a 0 dc 0\n.control\ntran 1n 10n\nmeas tran x find v(a) at=5n\n.endc\n.end\n",
                                     ["alter v1 dc = 1"])
    assert written["warm"] == "* t\nv1 a 0 dc 0\n.control\nalter v1 dc = 1\nop\nwrnodev warm.ic\n.endc\n.end\n"
    assert nodes.count(".nodeset") == 3
    with pytest.raises(spicerun.BenchError):
        spicerun.operating_point("warm", "* t\nr1 a 0 1k\n.end\n")
