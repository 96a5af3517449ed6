# -----------------------------------------------------------------------------
# test_khn.py  KHN equations by hand and against the ac bench
# -----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess

import pytest

import khn
from conftest import ROOT


def test_hand_worked_case():
    # R = 80 kohm, C = 40 pF: f0 = 1/(2 pi R C) = 49.736 kHz, Q = 2, H0 = -1
    figures = khn.design(80e3, 40e-12)
    assert figures["f0"] == pytest.approx(49736.3, rel=1e-4)
    assert figures["q"] == pytest.approx(2.0)
    assert figures["h0"] == pytest.approx(-1.0)


def test_buffer_gains_move_f0_and_q():
    # w0 goes as sqrt(gS gA) and Q as sqrt(gA/gS)
    base = khn.design(80e3, 40e-12)
    loaded = khn.design(80e3, 40e-12, g_s=0.98, g_a=0.95)
    assert loaded["f0"] / base["f0"] == pytest.approx(math.sqrt(0.98 * 0.95))
    assert loaded["q"] / base["q"] == pytest.approx(math.sqrt(0.95 / 0.98))
    swapped = khn.design(80e3, 40e-12, g_s=0.95, g_a=0.98)
    assert swapped["q"] / base["q"] == pytest.approx(math.sqrt(0.98 / 0.95))


def test_response_peaks_at_f0_with_h0():
    r1, r4, r5, c = 318e3, 79.5e3, 318e3, 40e-12
    centre = khn.f0(r4, r5, c, c)
    assert khn.response(centre, r1, r4, r5, c, c) == pytest.approx(-1.0)
    assert abs(khn.response(centre * 1.01, r1, r4, r5, c, c)) < 1.0
    assert abs(khn.response(centre / 1.01, r1, r4, r5, c, c)) < 1.0


def test_string_shares_move_f0_and_q():
    # a string that carries 90 % of its ideal current acts as R / 0.9
    base = khn.design(32e3, 100e-12)
    weak_b = khn.design(32e3, 100e-12, k_b=0.9)
    assert weak_b["f0"] / base["f0"] == pytest.approx(math.sqrt(0.9))
    assert weak_b["q"] / base["q"] == pytest.approx(math.sqrt(0.9))
    weak_a = khn.design(32e3, 100e-12, k_a=0.9)
    assert weak_a["q"] / base["q"] == pytest.approx(1 / math.sqrt(0.9))
    assert khn.design(32e3, 100e-12, k_s=0.8)["h0"] == pytest.approx(-0.8)


def test_sign_of_gain():
    assert khn.h0(318e3, 159e3) == pytest.approx(-0.5)
    assert khn.h0(159e3, 318e3) == pytest.approx(-2.0)


KHN_LINE = re.compile(r"# khn (\w+) unit_r (\S+) bank_c (\S+) g_s (\S+) g_a (\S+) f0 (\S+) q (\S+)"
                      r" k_s (\S+) k_a (\S+) k_b (\S+)")


@pytest.fixture(scope="module")
def ac_bench_parts():
    # a missing signoff is a failure, never a skip
    assert shutil.which("signoff") is not None, "signoff is not installed"
    result = subprocess.run(["signoff", "sim", "signoff/kimos.toml", "ac", "--corner", "tt",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    log = os.path.join(ROOT, "build/signoff/kimos.sim.ac/spec/ac/tt/command.log")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [KHN_LINE.search(line) for line in open(log)]
    found = {match.group(1): [float(value) for value in match.groups()[1:]]
             for match in lines if match}
    assert set(found) == {"50k", "12k5"}
    return found


def predicted(parts):
    unit_r, bank_c, g_s, g_a, f0, q, k_s, k_a, k_b = parts
    return khn.design(unit_r, bank_c, g_s=g_s, g_a=g_a, k_s=k_s, k_a=k_a, k_b=k_b), f0, q


def test_f0_against_ac_bench(ac_bench_parts):
    for band, parts in ac_bench_parts.items():
        figures, f0, _ = predicted(parts)
        assert figures["f0"] == pytest.approx(f0, rel=0.03), band


def test_q_against_ac_bench(ac_bench_parts):
    for band, parts in ac_bench_parts.items():
        figures, _, q = predicted(parts)
        assert figures["q"] == pytest.approx(q, rel=0.05), band
