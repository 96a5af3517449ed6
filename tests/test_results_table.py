# -----------------------------------------------------------------------------
# test_results_table.py  Worst figure and corner picked for the README table
# -----------------------------------------------------------------------------

import pytest

import results_table

LOWER = {"name": "pm", "about": "margin", "min": 45}
UPPER = {"name": "thd", "about": "distortion", "max": -45}
BOTH = {"name": "gain", "about": "gain", "min": -1.5, "max": 1.5}


@pytest.mark.parametrize("values", [[("tt", 60.0), ("slow", 48.0)], [("slow", 48.0), ("tt", 60.0)]])
def test_lower_limit_worst_is_smallest(values):
    assert results_table.worst(LOWER, values) == ("slow", 48.0)


@pytest.mark.parametrize("values", [[("tt", -58.0), ("fast", -49.0)], [("fast", -49.0), ("tt", -58.0)]])
def test_upper_limit_worst_is_largest(values):
    assert results_table.worst(UPPER, values) == ("fast", -49.0)


@pytest.mark.parametrize("values", [[("tt", -0.2), ("slow", 1.1), ("fast", -1.0)],
                                    [("fast", -1.0), ("slow", 1.1), ("tt", -0.2)]])
def test_two_sided_worst_is_nearest_either_limit(values):
    assert results_table.worst(BOTH, values) == ("slow", 1.1)


def test_table_takes_the_worst_tt_value():
    limits = {"spec": [LOWER]}
    rows = [{"row": "pm", "where": "tt", "value": "70"},
            {"row": "pm", "where": "tt", "value": "55"},
            {"row": "pm", "where": "slow", "value": "47"}]
    line = results_table.table(limits, rows).splitlines()[2]
    assert line == "| margin | at least 45 |  | 55 | 47 | slow |"
