# -----------------------------------------------------------------------------
# test_range_settle.py  Excursion and settling after a range change
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import range_settle
import spectrum

F0 = 12.5e3
TFLIP = 200e-6


def waveform(tmp_path, decay, kick, amplitude=0.05, periods=14, name="case"):
    """BP on VCM: a carrier plus a kick at TFLIP that decays with time constant decay."""
    step = 1.0 / (F0 * 400)
    tstop = TFLIP + periods / F0
    time = np.arange(0.0, tstop + step / 2, step)
    value = 0.5 + amplitude * np.sin(2 * math.pi * F0 * time)
    after = time >= TFLIP
    value[after] += kick * np.exp(-(time[after] - TFLIP) / decay)
    stem = tmp_path / name
    with open(f"{stem}.txt", "w") as handle:
        handle.write("time v(bp)\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.12e} {v:.12e}\n")
    (tmp_path / f"{name}.meta").write_text(f"tflip {TFLIP} f0 {F0} tstop {tstop}\n")
    return str(tmp_path), name


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_settling_and_excursion(tmp_path):
    # a 0.1 V kick decaying by 40 us falls under 0.5 mV (1 % of 50 mV) after
    # 40 us x ln(200) = 212 us, which is 2.65 periods of 12.5 kHz
    result = figures(range_settle.report(*waveform(tmp_path, 40e-6, 0.1)))
    assert result["settle_periods"] == pytest.approx(40e-6 * math.log(200) * F0, abs=0.02)
    assert result["bp_excursion_v"] == pytest.approx(0.1 + 0.05 * math.sin(2 * math.pi * F0 * TFLIP), abs=0.005)


def test_slower_and_downward_kicks_read_longer(tmp_path):
    fast = figures(range_settle.report(*waveform(tmp_path, 40e-6, 0.1, name="fast")))
    slow = figures(range_settle.report(*waveform(tmp_path, 80e-6, 0.1, name="slow")))
    down = figures(range_settle.report(*waveform(tmp_path, 80e-6, -0.1, name="down")))
    assert slow["settle_periods"] == pytest.approx(2 * fast["settle_periods"], rel=0.02)
    assert down["settle_periods"] == pytest.approx(slow["settle_periods"], rel=0.02)
    assert down["bp_excursion_v"] > 0.1


def test_missing_and_truncated_records_fail(tmp_path):
    directory, name = waveform(tmp_path, 40e-6, 0.1)
    with pytest.raises(spectrum.WaveformError):
        range_settle.report(directory, "absent")
    lines = open(f"{directory}/{name}.txt").read().splitlines()
    open(f"{directory}/{name}.txt", "w").write("\n".join(lines[: len(lines) // 8]) + "\n")
    with pytest.raises(spectrum.WaveformError):
        range_settle.report(directory, name)
