import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import core_nodes
from spicerun import BenchError

CORE = """.subckt cdcta_core iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd_cdu vdd vss
xgm1 n1 vcm1 n2 nsum vbn1 vbs1 vbp1 vcp vcn vdd vss gm_pp
xc1a n1 vss mim_x16
xc1b n1 vss mim_x4
xc2a n2 vss mim_x32
xc3a n3 vss mim_x8 ; comment
xc4a n4 vss mim_x2
xcra cr vss mim_x16
xcta ct vss mim_x1
xdvbp vdd vbp mim_x2
xdvcn vcn vss mim_x8
xwn1 n1 vss cparasitic c=30f
.ends cdcta_core"""

TOP = """.subckt causal_trim vdd vss iin iout
+ d_code0 d_code1
xbias iref vcm bias
xcore iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd vdd vss cdcta_core
.ends causal_trim"""


def test_plates_counted_per_node():
    assert core_nodes.plates(CORE) == {"n1": 20, "n2": 32, "n3": 8, "n4": 2, "cr": 16, "ct": 1}


def test_node_without_plates_fails():
    with pytest.raises(BenchError, match="n4"):
        core_nodes.plates(CORE.replace("xc4a n4 vss mim_x2\n", ""))


def test_open_core_removes_only_the_capacitor_plates():
    opened = core_nodes.open_core(CORE, TOP)
    assert "xc1a" not in opened and "xcra" not in opened and "xcta" not in opened
    assert "xdvbp vdd vbp mim_x2" in opened and "xdvcn vcn vss mim_x8" in opened
    assert "xwn1 n1 vss cparasitic c=30f" in opened
    assert ".subckt cdcta_core_open iin" in opened and opened.count("vss n1 n2 n3 n4 nsum") == 2
    assert "+ n1 n2 n3 n4 nsum cr ct" in opened
    assert core_nodes.instance(opened).split()[-1] == "causal_trim_open"
    assert core_nodes.instance(opened).split()[1:4] == ["vdd", "0", "iin"]


EXTRACTED = """* cdcta_core, extracted by Magic
.subckt cdcta_core iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd_cdu
+ vdd vss
X0 n1 vss cap_cmim w=9u l=9u
X1 n1 vss cap_cmim l=9u w=9u
X2 n2 vss cap_cmim w=9u l=9u
X3 n3 vss cap_cmim w=9u l=9u
X4 n4 vss cap_cmim w=9u l=9u
X5 cr vss cap_cmim w=9u l=9u
X6 ct vss cap_cmim w=9u l=9u
X7 vcm1 vss cap_cmim w=9u l=9u
X8 sa vbn1 vss vss sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u
Cw1 n1 vss 2.1e-15
.ends cdcta_core"""


def test_extracted_plates_counted_and_removed():
    assert core_nodes.plates(EXTRACTED) == {"n1": 2, "n2": 1, "n3": 1, "n4": 1, "cr": 1, "ct": 1}
    opened = core_nodes.open_core(EXTRACTED, TOP)
    assert ".subckt cdcta_core_open iin iout vcm ibias vbs icdu rep_inp rep_inn rep_out cr ct vdd_cdu vdd vss n1 n2 n3 n4 nsum" in opened
    assert "X0 " not in opened and "X6 " not in opened
    assert "X7 vcm1 vss cap_cmim" in opened and "Cw1 n1 vss 2.1e-15" in opened


def test_extracted_plate_of_another_size_fails():
    with pytest.raises(BenchError, match="unit plate"):
        core_nodes.plates(EXTRACTED.replace("X2 n2 vss cap_cmim w=9u l=9u", "X2 n2 vss cap_cmim w=9u l=18u"))


def test_subcircuit_found_by_name():
    netlist = "* cells\n.subckt other a b\nr1 a b 1k\n.ends other\n" + EXTRACTED + "\n"
    assert core_nodes.subcircuit(netlist, "cdcta_core") == EXTRACTED.split("\n", 1)[1]
    assert core_nodes.subcircuit(netlist, "missing") is None


def test_open_core_without_the_core_fails():
    with pytest.raises(BenchError):
        core_nodes.open_core(CORE.replace("cdcta_core ", "other "), TOP)
    with pytest.raises(BenchError):
        core_nodes.open_core(CORE, TOP.replace(" cdcta_core\n", " other\n"))


def ideal_values(g=400e-6, parasitic=100e-15, feedback_gain=1.0, gain_n=1.0, lag_degrees=0.0):
    """Admittances of an ideal core: every copy g, one lag on every copy, parasitic on every node."""
    values = {"c_plate": 100e-15, "c_cr_load": 200e-15, "c_ct_load": 200e-15,
              "g_replica": g, "i_replica_dc": 1e-6, "ladder": 0.25, "step": 0.05,
              "nsum_level": 0.45, "nsum_residual": 1e-9}
    y_diode = 1e-3
    for frequency in core_nodes.FREQUENCIES:
        omega = 2 * math.pi * frequency
        lag = cmath.exp(-1j * math.radians(lag_degrees) * frequency / 10e6)
        entries = {}
        for node in core_nodes.NODES:
            entries[(node, node)] = -(4e-6 + 1j * omega * parasitic)
        entries[("nsum", "nsum")] = -y_diode
        entries[("n1", "nsum")] = -gain_n * y_diode
        for into, driven in core_nodes.FORWARD.values():
            entries[(into, driven)] = g * lag
        for into, driven, sign in core_nodes.FEEDBACK.values():
            entries[(into, driven)] = sign * g * feedback_gain * lag
        for into in core_nodes.HELD:
            for driven in core_nodes.NODES:
                value = entries.get((into, driven), 0)
                key = f"y_{into}_{driven}_{int(frequency / 1e3)}k"
                values[key + "_re"] = value.real
                values[key + "_im"] = value.imag
    return values


COUNTS = {"n1": 10, "n2": 20, "n3": 30, "n4": 40, "cr": 20, "ct": 20}


def test_figures_of_an_ideal_core():
    result = core_nodes.figures(ideal_values(), COUNTS, 50e-9)
    assert result["c_par_n2_ff"] == pytest.approx(100, rel=1e-6)
    assert result["c_par_n2_share_pct"] == pytest.approx(100 * 100 / 2100, rel=1e-6)
    assert result["g_fwd_gm3_us"] == pytest.approx(400, rel=1e-9)
    assert result["copy_ratio_gm4_pct"] == pytest.approx(0, abs=1e-9)
    assert result["replica_vs_gm12_pct"] == pytest.approx(0, abs=1e-9)
    assert result["cdu_gain_n"] == pytest.approx(1, rel=1e-9)
    assert result["gr_n3"] == pytest.approx(100, rel=1e-9)
    # tau1 = (10 plates + parasitic) / G against 0.382683 / (2 pi 10 MHz)
    design = 0.382683 / (2 * math.pi * 10e6)
    assert result["tau1_error_pct"] == pytest.approx(100 * (1.1e-12 / 400e-6 / design - 1), rel=1e-6)
    # 0.25 V over 0.05 V with C_R = 2.2 pF and T = 50 ns balances at 220 uS
    assert result["replica_balance_pct"] == pytest.approx(100 * (400 / 220 - 1), rel=1e-6)


def test_stronger_feedback_copy_and_weaker_n_path_are_seen():
    result = core_nodes.figures(ideal_values(feedback_gain=2.0, gain_n=0.5), COUNTS, 50e-9)
    assert result["copy_ratio_gm3_pct"] == pytest.approx(100, rel=1e-9)
    assert result["copy_ratio_gm1_pct"] == pytest.approx(100, rel=1e-9)
    assert result["cdu_gain_n"] == pytest.approx(0.5, rel=1e-9)
    # node 1 is charged through gm1's feedback copy and the n path, 2 x 0.5 = 1
    ideal = core_nodes.figures(ideal_values(), COUNTS, 50e-9)
    assert result["tau1_error_pct"] == pytest.approx(ideal["tau1_error_pct"], rel=1e-9)


def test_lag_reads_as_negative_phase():
    result = core_nodes.figures(ideal_values(lag_degrees=2.0), COUNTS, 50e-9)
    assert result["phase_fwd_gm2_deg"] == pytest.approx(-2.0, abs=1e-9)
    assert result["phase_fb_gm3_deg"] == pytest.approx(-2.0, abs=1e-9)


def test_node_with_negative_loss_fails():
    values = ideal_values()
    values["y_n2_n2_1000k_re"] = 1e-6
    with pytest.raises(BenchError, match="n2"):
        core_nodes.figures(values, COUNTS, 50e-9)


def test_nsum_off_its_own_level_fails():
    values = ideal_values()
    values["nsum_residual"] = -2e-6
    with pytest.raises(BenchError, match="nsum"):
        core_nodes.figures(values, COUNTS, 50e-9)


def test_missing_admittance_fails():
    values = ideal_values()
    del values["y_n3_n2_1000k_im"]
    with pytest.raises(BenchError, match="y_n3_n2_1000k"):
        core_nodes.figures(values, COUNTS, 50e-9)
