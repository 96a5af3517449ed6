# -----------------------------------------------------------------------------
# test_trim_search.py  Trim search and worst-case picks
# -----------------------------------------------------------------------------

import math

import pytest

import kimos_bench


def fake_filter(scale, bend=0.0):
    """f0 of both ranges for a chip whose RC product is scale times nominal.

    bend adds a resistance error that grows with the distance from code 15,
    as the ladder's switches and the units' Vov do.
    """
    def simulate(code):
        resistance = 1.025 ** (code - 15) * (1.0 + bend * (code - 15) / 15)
        factor = 1.0 / (scale * resistance)
        return {"50k": {"f0": 50e3 * factor, "q": 2.0, "gain": 0.0},
                "12k5": {"f0": 12.5e3 * factor, "q": 2.0, "gain": 0.0}}
    return simulate


def nearest(simulate):
    errors = {c: abs(math.log(simulate(c)["50k"]["f0"] / 50e3)) for c in range(32)}
    return min(errors, key=errors.get)


@pytest.mark.parametrize("scale, expected", [(1.0, 15), (0.76, 26), (1.27, 5), (1.50, 0), (0.65, 31)])
def test_search_finds_nearest_code(scale, expected):
    code, results = kimos_bench.search(fake_filter(scale))
    assert code == expected
    assert len(results) <= 3


@pytest.mark.parametrize("scale", [0.72, 0.9, 0.95, 1.05, 1.1, 1.2, 1.4])
@pytest.mark.parametrize("bend", [-0.03, 0.0, 0.03])
def test_search_runs_mid_scale_then_two(scale, bend):
    calls = []
    simulate = fake_filter(scale, bend)

    def counted(code):
        calls.append(code)
        return simulate(code)

    code, _ = kimos_bench.search(counted)
    assert calls[0] == 15
    assert len(set(calls)) == len(calls)
    assert len(calls) <= 3
    assert code == nearest(simulate)


def test_one_code_for_both_ranges_from_the_larger_error():
    # the ranges disagree by 4 %; the kept code minimises the larger error
    def simulate(code):
        factor = 1.0 - 0.02 * (code - 13)
        return {"50k": {"f0": 50e3 * factor * 1.02}, "12k5": {"f0": 12.5e3 * factor * 0.98}}
    candidates = {13: simulate(13), 14: simulate(14)}
    assert kimos_bench.nearer_code(candidates) == 13
    candidates = {14: simulate(14), 13: simulate(13)}
    assert kimos_bench.nearer_code(candidates) == 13


def test_worst_both_orders():
    assert kimos_bench.worst([1.8, 2.3], 2.0) == 2.3
    assert kimos_bench.worst([2.3, 1.8], 2.0) == 2.3
    assert kimos_bench.worst([-0.4, 1.1], 0.0) == 1.1
    assert kimos_bench.worst([1.1, -0.4], 0.0) == 1.1
    assert kimos_bench.worst([-1.2, 0.5], 0.0) == -1.2


def test_header_replaces_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    text = kimos_bench.header_at(str(header), 27, 1.8)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert "-40" not in text and "1.62" not in text
    header.write_text("* no corner lines\n")
    with pytest.raises(kimos_bench.SimError):
        kimos_bench.header_at(str(header), 27, 1.8)


def test_settle_time_in_whole_periods():
    time = kimos_bench.settle_time(50e3)
    assert (time * 50e3) == pytest.approx(round(time * 50e3))
    assert time >= 9 * 2.0 / (3.141592653589793 * 50e3)
