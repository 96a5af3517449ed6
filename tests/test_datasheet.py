# -----------------------------------------------------------------------------
# test_datasheet.py  Datasheet generator on missing or broken inputs
# -----------------------------------------------------------------------------

import csv
import json
import os

import pytest

import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "slow_rlow", "slow_hot", "fast")


def write_run(folder, rows):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump({"name": "kimos", "verdict": "OPEN", "inputs": {}, "checks": {}}, handle)
    if rows is not None:
        with open(os.path.join(folder, "spec", "values.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(("row", "where", "value", "unit", "netlist"))
            writer.writerows(rows)


def trim_rows(skip=None):
    rows = []
    for band, target in (("50k", 50e3), ("12k5", 12.5e3)):
        for name in (f"f0_{band}_untrimmed", f"f0_{band}_trimmed"):
            if name != skip:
                rows += [(name, corner, f"{target * 1.02:g}", "Hz", "schematic") for corner in CORNERS]
        rows.append((f"f0_{band}_untrimmed_sigma", "tt, sigma/mean of 8 samples", "0.012", "", "schematic"))
        rows += [(f"f0_{band}_trimmed_mismatch", f"slow sample {index}", f"{target:g}", "Hz", "schematic")
                 for index in (1, 2)]
    return rows


CURVES = {"run": {"label": "commit 0000000, 2026-01-01", "netlist": "schematic"},
          "trim_codes": {corner: 15 for corner in CORNERS},
          "f0": {corner: {"15": {"50k": 51000.0, "12k5": 12750.0}} for corner in CORNERS}}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_missing_values_fails(tmp_path, capsys):
    run = tmp_path / "kimos"
    write_run(str(run), None)
    with pytest.raises(datasheet.RunError, match="values.csv: no such file"):
        datasheet.read_values(str(run))
    status = datasheet.main(["--run", str(run), "--out", str(tmp_path / "datasheet.md")])
    assert status == 1
    assert "values.csv" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_empty_values_fails(tmp_path):
    run = tmp_path / "kimos"
    write_run(str(run), [])
    with pytest.raises(datasheet.RunError, match="no figures"):
        datasheet.read_values(str(run))


def test_trim_section_reads_the_rows(tmp_path):
    run = tmp_path / "kimos"
    write_run(str(run), trim_rows())
    by_row = datasheet.results_table.figures_by_row(datasheet.read_values(str(run)))
    text = datasheet.section_trim(by_row, CURVES)
    assert "| tt | 15 | 51000 | +2.0 | 51000 | +2.0 | 12750 | +2.0 | 12750 | +2.0 |" in text


def test_curves_of_another_run_fail(tmp_path):
    run = tmp_path / "kimos"
    write_run(str(run), trim_rows())
    by_row = datasheet.results_table.figures_by_row(datasheet.read_values(str(run)))
    curves = dict(CURVES, f0={corner: {"15": {"50k": 49000.0, "12k5": 12750.0}} for corner in CORNERS})
    with pytest.raises(datasheet.RunError, match="do not repeat the run"):
        datasheet.section_trim(by_row, curves)


@pytest.mark.parametrize("missing", ["f0_50k_untrimmed", "f0_12k5_trimmed"])
def test_missing_row_fails(tmp_path, missing):
    run = tmp_path / "kimos"
    write_run(str(run), trim_rows(skip=missing))
    by_row = datasheet.results_table.figures_by_row(datasheet.read_values(str(run)))
    with pytest.raises(datasheet.RunError, match=missing):
        datasheet.section_trim(by_row, CURVES)


def test_missing_model_records_fail(tmp_path):
    with pytest.raises(datasheet.RunError, match="no such file"):
        datasheet.read_model_records(str(tmp_path / "model_records.csv"))


RECORDS = ("carrier_h3_dbc", "carrier_h3_rejection", "square_h1_gain", "square_h3_dbc", "square_h3_source_dbc",
           "square_h5_dbc", "square_h5_source_dbc", "square_h7_dbc", "square_h7_source_dbc",
           "square_settle_periods")


def record_lines(corners, bands=("50k", "12k5"), run="run A"):
    lines = ["record,range,corner,value,unit,run"]
    lines += [f"{name},{band},{corner},14.1,dB,{run}" for name in RECORDS for band in bands for corner in corners]
    return lines


def test_model_record_without_a_corner_fails(tmp_path):
    path = tmp_path / "model_records.csv"
    lines = record_lines(CORNERS, bands=("50k",)) + record_lines(CORNERS[:-1], bands=("12k5",))[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.RunError, match="no value at fast"):
        datasheet.section_model(str(tmp_path), str(path), CURVES["run"])


def test_model_records_at_tt_alone_are_listed(tmp_path):
    path = tmp_path / "model_records.csv"
    path.write_text("\n".join(record_lines(["tt"])) + "\n")
    text = datasheet.section_model(str(tmp_path), str(path), CURVES["run"])
    assert "| tt | 14.1 | 14.1 | 14.1 | 14.1 |" in text
    assert "| tt | 50 kHz | 14.10 | 14.1 (14.1) | 14.1 (14.1) | 14.1 (14.1) | 14.1 |" in text


def test_model_records_of_two_runs_fail(tmp_path):
    path = tmp_path / "model_records.csv"
    lines = record_lines(["tt"]) + record_lines(["slow"], run="run B")[1:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.RunError, match="from 2 runs"):
        datasheet.section_model(str(tmp_path), str(path), CURVES["run"])


def test_model_record_at_an_unknown_corner_fails(tmp_path):
    path = tmp_path / "model_records.csv"
    path.write_text("record,range,corner,value,unit,run\ncarrier_h3_dbc,50k,typical,14.1,dB,run A\n")
    with pytest.raises(datasheet.RunError, match="no sign-off corner named typical"):
        datasheet.section_model(str(tmp_path), str(path), CURVES["run"])


def test_model_bench_without_a_figure_fails(tmp_path):
    path = tmp_path / "model_records.csv"
    path.write_text("\n".join(record_lines(CORNERS)) + "\n")
    for corner in CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("f0_error_pct = 0.5\nq_error_pct = 1.2\ngain_error_db = 0.1\n")
    with pytest.raises(datasheet.RunError, match="printed no figure h3_rejection_50k_db"):
        datasheet.section_model(str(tmp_path), str(path), CURVES["run"])


def test_run_without_model_bench_says_so(tmp_path):
    path = tmp_path / "model_records.csv"
    path.write_text("\n".join(record_lines(CORNERS)) + "\n")
    text = datasheet.section_model(str(tmp_path), str(path), CURVES["run"])
    assert "not recorded in this run" in text
    assert "(run A)" in text


def test_readme_table_of_another_run_fails(tmp_path):
    rows = [{"row": "idd", "where": "tt", "value": "118.3", "unit": "uA", "netlist": "schematic"}]
    table = datasheet.results_table.table({"spec": datasheet.spec_rows()}, rows)
    readme = tmp_path / "README.md"
    readme.write_text("# kimos\n\n" + table + "\n\nText.\n")
    datasheet.check_readme(str(readme), rows)
    readme.write_text("# kimos\n\n" + table.replace("118.3", "121.7") + "\n\nText.\n")
    with pytest.raises(datasheet.RunError, match="not the one of this run"):
        datasheet.check_readme(str(readme), rows)
