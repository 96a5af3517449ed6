# -----------------------------------------------------------------------------
# test_noise_blocks.py  Noise split by block against a written case
# -----------------------------------------------------------------------------

import os

import pytest

import noise_blocks

CASES = os.environ["KIMOS_CASES"]  # written by conftest.py from tests/cases/make_cases.py


def test_total_over_gain_and_blocks():
    lines = noise_blocks.report(CASES, "noise_case")
    assert lines[0] == "noise_50k_uv = 10.0000"
    assert "# 50k range, stage A: 8.000 uV" in lines
    assert "# 50k range, stage S: 6.000 uV" in lines


def test_leaves_counted_once():
    contributions = noise_blocks.read_raw(os.path.join(CASES, "noise_case.raw"))
    total, shares, _ = noise_blocks.split(contributions)
    assert total == pytest.approx(5e-6)
    assert shares["stage S"] == pytest.approx(3e-6)


def test_resistor_spelling_and_groups():
    # a poly resistor's noise is spelled onoise_total_r and split into its
    # thermal and flicker parts, which must be counted once
    contributions = {
        "onoise_total": 5e-6,
        "onoise_total_r.xdut.xopen.xa.xdeg_0.rbody": 3e-6,
        "onoise_total_r.xdut.xopen.xa.xdeg_0.rbody_thermal": 2.4e-6,
        "onoise_total_r.xdut.xopen.xa.xdeg_0.rbody_1overf": 1.8e-6,
        "onoise_total.m.xdut.xopen.xa.xcopy_n_3.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
        "onoise_total.m.xdut.xopen.xa.xcopy_n_3.msky130_fd_pr__nfet_01v8_lvt.id": 4e-6,
    }
    total, shares, groups = noise_blocks.split(contributions)
    assert shares["stage A"] == pytest.approx(5e-6)
    assert groups[("stage A", "xcopy_n")] == pytest.approx(4e-6)
    assert groups[("stage A", "xdeg")] == pytest.approx(3e-6)


def test_block_names():
    assert noise_blocks.block_of("onoise_total.m.xdut.xopen.xr1c.xm1.m") == "R1"
    assert noise_blocks.block_of("onoise_total.m.xdut.xopen.xr4.xm1.m") == "R4"
    assert noise_blocks.block_of("onoise_total.m.xdut.xopen.xloop.xota.xm1.m") == "replica loop"
    assert noise_blocks.block_of("onoise_total.r.rsrc") == "bench"
    assert noise_blocks.block_of("onoise_total.m.xdut.xopen.xs.xr1c.xm1.m") == "R1"
    assert noise_blocks.block_of("onoise_total.m.xdut.xopen.xs.xs.xout_n_0.m") == "stage S"
    assert noise_blocks.block_of("onoise_total_r.xdut.xopen.xb.xdeg.rbody_thermal") == "stage B"


@pytest.mark.parametrize("name", ["noise_short", "noise_garbled", "no_such_case"])
def test_bad_input_fails(name):
    with pytest.raises(noise_blocks.NoiseError):
        noise_blocks.report(CASES, name)
