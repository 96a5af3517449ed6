# -----------------------------------------------------------------------------
# test_spectrum.py  Harmonic analysis against synthetic waveforms
# -----------------------------------------------------------------------------

import math
import os

import pytest

import spectrum

CASES = os.environ["KIMOS_CASES"]  # written by conftest.py from tests/cases/make_cases.py


def stem(name):
    return os.path.join(CASES, name)


def test_recovers_each_harmonic():
    _, amplitudes = spectrum.analyse(stem("sine_harmonics"), 1, 4, 5)
    assert abs(amplitudes[0]) == pytest.approx(0.05, rel=1e-3)
    assert abs(amplitudes[1]) == pytest.approx(5e-4, rel=1e-2)
    assert abs(amplitudes[2]) == pytest.approx(1.5e-4, rel=1e-2)
    assert abs(amplitudes[3]) < 1e-7


def test_harmonic_phase_and_sign():
    # sin(wt + p) has the complex amplitude -j exp(jp)
    _, amplitudes = spectrum.analyse(stem("sine_harmonics"), 1, 4, 3)
    assert math.atan2(amplitudes[0].imag, amplitudes[0].real) == pytest.approx(0.3 - math.pi / 2, abs=1e-3)
    assert math.atan2(amplitudes[2].imag, amplitudes[2].real) == pytest.approx(2.0 - math.pi / 2, abs=1e-2)


def test_thd_of_known_harmonics():
    _, amplitudes = spectrum.analyse(stem("sine_harmonics"), 1, 4, 9)
    expected = 20 * math.log10(math.hypot(5e-4, 1.5e-4) / 0.05)
    assert spectrum.thd_db(amplitudes) == pytest.approx(expected, abs=0.05)


def test_thd_order_of_harmonics_does_not_matter():
    forward = spectrum.thd_db([1.0, 0.01, 0.003])
    backward = spectrum.thd_db([1.0, 0.003, 0.01])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(20 * math.log10(math.hypot(0.01, 0.003)), abs=1e-9)


def test_carrier_pass_and_reject():
    _, output = spectrum.analyse(stem("two_tone"), 1, 4, 4)
    _, source = spectrum.analyse(stem("two_tone"), 2, 4, 4)
    pass_db, reject_db = spectrum.carrier_db(output, source, 1, 4)
    assert pass_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert reject_db == pytest.approx(20 * math.log10(0.5 / 0.25), abs=0.01)


def test_carrier_orders_swapped():
    _, output = spectrum.analyse(stem("two_tone"), 1, 4, 4)
    _, source = spectrum.analyse(stem("two_tone"), 2, 4, 4)
    pass_db, reject_db = spectrum.carrier_db(output, source, 4, 1)
    assert pass_db == pytest.approx(20 * math.log10(0.25), abs=0.01)
    assert reject_db == pytest.approx(-20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("name", ["truncated", "garbled"])
def test_bad_waveform_fails(name):
    with pytest.raises(spectrum.WaveformError):
        spectrum.analyse(stem(name), 1, 4, 9)


def test_missing_waveform_fails():
    with pytest.raises(spectrum.WaveformError):
        spectrum.analyse(stem("no_such_case"), 1, 4, 9)


def test_command_line_fails_on_bad_input(capsys):
    assert spectrum.main(["thd", "sine_harmonics", "--dir", CASES]) == 0
    assert "thd_sine_harmonics_db" in capsys.readouterr().out
    assert spectrum.main(["thd", "sine_harmonics", "truncated", "--dir", CASES]) == 1


def test_pure_sine_on_dc_has_no_harmonics(tmp_path):
    # ngspice's linearised grid, 400 points a cycle at a non-round f0; the
    # window once lost a sample here, and the 0.5 V level leaked into every
    # harmonic at -38 dB
    f0 = 49109.7
    step = float(f"{1.0 / (f0 * 400):.6g}")
    tstop = float(f"{10 / f0:.9g}")
    count = int(round(tstop / step)) + 1
    rows = [" time v(bp)"]
    for index in range(count):
        t = index * step
        rows.append(f" {t:.10e} {0.5 + 0.05 * math.sin(2 * math.pi * f0 * t):.10e}")
    (tmp_path / "pure.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "pure.meta").write_text(f"f0 {f0}\ntstop {tstop:.9g}\n")
    _, amplitudes = spectrum.analyse(str(tmp_path / "pure"), 1, 4, 9)
    assert abs(amplitudes[0]) == pytest.approx(0.05, rel=1e-4)
    assert spectrum.thd_db(amplitudes) < -90
