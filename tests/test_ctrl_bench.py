# -----------------------------------------------------------------------------
# test_ctrl_bench.py  Log and data parsing of the kimos_ctrl bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import ctrl_bench
from ctrl_bench import BenchError

VDD = 1.8
RESET_LOG = """VCD info: none
* checked 2112 outputs of 64 input states
unknown_outputs = 0
benches/ctrl_reset.sv:43: $finish called at 100000 (1ps)
"""


# ------------------------------------------------------------------ reset log

def test_reset_log_gives_the_count():
    assert ctrl_bench.parse_reset_log(RESET_LOG) == 0
    assert ctrl_bench.parse_reset_log(RESET_LOG.replace("unknown_outputs = 0", "unknown_outputs = 7")) == 7


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("unknown_outputs = 0\n", ""),
    RESET_LOG.replace("unknown_outputs = 0", "unknown_outputs = x"),
    RESET_LOG.replace("* checked 2112 outputs of 64 input states\n", ""),
    RESET_LOG.replace("2112 outputs of 64", "2079 outputs of 63"),
    RESET_LOG + "unknown_outputs = 0\n",
])
def test_missing_or_garbled_reset_log_fails(text):
    with pytest.raises(BenchError):
        ctrl_bench.parse_reset_log(text)


# ------------------------------------------------------------------ ngspice log and data

def test_spice_log_needs_its_end_line_and_no_error():
    ctrl_bench.check_spice_log("No. of Data Rows : 10\ntran_done = 1\n")
    with pytest.raises(BenchError):
        ctrl_bench.check_spice_log("No. of Data Rows : 10\n")
    with pytest.raises(BenchError):
        ctrl_bench.check_spice_log("Error: no such vector @n1[vc]\ntran_done = 1\n")
    with pytest.raises(BenchError):
        ctrl_bench.check_spice_log("Message: Warning: mismatched XSPICE/co-simulator output counts: 31/33.\n"
                                   "tran_done = 1\n")


def header():
    return " ".join(["time"] + [f"v({name})" for name in ctrl_bench.NAMES] + ctrl_bench.OPVARS)


def write_data(path, rows):
    path.write_text(header() + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def expected_levels():
    """Sampled columns as a correct decoder and model would give them."""
    levels = {f"v({name})": [] for name in ctrl_bench.NAMES}
    vc, f0 = [], []
    for code, select in ctrl_bench.states():
        for name, high in zip(ctrl_bench.NAMES, ctrl_bench.decode(code, select)):
            levels[f"v({name})"].append(VDD if high else 0.0)
        vc.append(1.2 - 0.005 * code)
        f0.append(72e3 * 1.025 ** -code / (4.0 if select else 1.0))
    levels = {name: np.array(values) for name, values in levels.items()}
    levels["@n1[vc]"] = np.array(vc)
    levels["@n1[f0]"] = np.array(f0)
    return levels


def test_data_file_is_read_by_its_columns(tmp_path):
    columns = len(ctrl_bench.NAMES) + 3
    rows = [[index * 1e-6] + [0.5 * index] * (columns - 1) for index in range(5)]
    write_data(tmp_path / "lines.txt", rows)
    data = ctrl_bench.read_data(str(tmp_path / "lines.txt"))
    assert data["@n1[f0]"][4] == pytest.approx(2.0)
    assert data["v(range_off)"][2] == pytest.approx(1.0)


def test_missing_or_garbled_data_file_fails(tmp_path):
    with pytest.raises(BenchError):
        ctrl_bench.read_data(str(tmp_path / "absent.txt"))

    columns = len(ctrl_bench.NAMES) + 3
    rows = [[index * 1e-6] + [0.0] * (columns - 1) for index in range(5)]
    write_data(tmp_path / "short.txt", [row[:-1] for row in rows])
    with pytest.raises(BenchError):
        ctrl_bench.read_data(str(tmp_path / "short.txt"))

    write_data(tmp_path / "clean.txt", rows)
    for word in ("0.0.0", "nan"):
        text = (tmp_path / "clean.txt").read_text().replace("0.000000000e+00", word, 1)
        (tmp_path / "garbled.txt").write_text(text)
        with pytest.raises(BenchError):
            ctrl_bench.read_data(str(tmp_path / "garbled.txt"))

    (tmp_path / "renamed.txt").write_text(header().replace("@n1[f0]", "@n1[q]") + "\n0 " * 1)
    with pytest.raises(BenchError):
        ctrl_bench.read_data(str(tmp_path / "renamed.txt"))


def test_data_that_ends_early_fails():
    data = {"time": np.array([0.0, 1e-6]), "v(t1)": np.array([0.0, 0.0])}
    with pytest.raises(BenchError):
        ctrl_bench.sample(data, ctrl_bench.STATES)


# ------------------------------------------------------------------ checks

def test_decode():
    assert ctrl_bench.decode(0, 0) == [False] * 31 + [False, True]
    assert ctrl_bench.decode(31, 1) == [True] * 31 + [True, False]
    assert sum(ctrl_bench.decode(15, 0)[:31]) == 15


def test_correct_lines_and_model_pass():
    levels = expected_levels()
    assert ctrl_bench.line_failures(levels, VDD) == []
    assert ctrl_bench.model_failures(levels["@n1[vc]"], levels["@n1[f0]"]) == []


def test_late_line_and_mid_level_are_counted():
    levels = expected_levels()
    states = ctrl_bench.states()
    levels["v(t5)"][states.index((5, 0))] = 0.0
    levels["v(range_on)"][states.index((3, 1))] = 0.9
    assert len(ctrl_bench.line_failures(levels, VDD)) == 2


def test_flat_step_and_ratio_are_counted():
    levels = expected_levels()
    vc = levels["@n1[vc]"].copy()
    f0 = levels["@n1[f0]"].copy()
    f0[10] = f0[9]
    assert len(ctrl_bench.model_failures(vc, f0)) == 2

    f0 = levels["@n1[f0]"].copy()
    f0[ctrl_bench.CODES:] *= 1.02
    assert len(ctrl_bench.model_failures(vc, f0)) == ctrl_bench.CODES

    vc[ctrl_bench.CODES + 7] += 2e-3
    assert len(ctrl_bench.model_failures(vc, levels["@n1[f0]"])) == 1
