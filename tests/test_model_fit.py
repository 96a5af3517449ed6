# -----------------------------------------------------------------------------
# test_model_fit.py  Fits of the model bench and the ideal model
# -----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import khn  # noqa: E402
import kimos_bench  # noqa: E402
import model_bench  # noqa: E402

UNITS = {"r1": 4, "r5": 4, "r4": 1}
G = 33e-6

# ----------------------------------------------------------------------------- synthetic blocks

FOLLOWER = {
    "s": {"alpha": 0.998, "fx": 2e6, "rx": 1000.0, "lx": 7e-3, "beta": 0.997, "tz": 40e-9},
    "a": {"alpha": 0.999, "fx": 5e6, "rx": 850.0, "lx": 3.8e-3, "beta": 0.996, "tz": 60e-9},
    "b": {"alpha": 1.001, "fx": 4e6, "rx": 950.0, "lx": 3.6e-3, "beta": 0.995, "tz": 50e-9},
}
COPY_AC = {"beta": 1.001, "tz": 55e-9}
FROM_Y = {"a": (100e-9, 0.8e-12), "ac": (95e-9, 0.75e-12), "b": (105e-9, 0.7e-12)}
STRING = {"r5": (1.008, 0.15e-12), "r4": (1.009, 0.05e-12)}
Z_NODE = {"s": (8e-9, 0.25e-12), "a": (3.5e-9, 0.06e-12)}


def pair(values):
    return [np.real(values).tolist(), np.imag(values).tolist()]


def stage_run(frequency, stage, admittance, copies, from_y=None):
    """Pin voltage and X current of one stage, Y driven and then current into X.

    copies maps a name to (sign, beta, tz); from_y adds a current that
    follows Y to each named copy.
    """
    omega = 2 * np.pi * frequency
    fit = FOLLOWER[stage]
    zx = fit["rx"] + 1j * omega * fit["lx"]
    tracking = fit["alpha"] / (1 + 1j * frequency / fit["fx"])
    inject_vx = zx / (1 + zx * admittance)
    inject_ix = -inject_vx / zx
    drive_vx = (-tracking + zx * admittance) / (1 + zx * admittance)
    drive_ix = -(1 - drive_vx) * admittance
    drive, inject = {}, {}
    for name, (sign, beta, tz) in copies.items():
        gain = sign * beta * (1 + 1j * omega * tz)
        extra = 0.0
        if from_y and name in from_y:
            extra = from_y[name][0] + 1j * omega * from_y[name][1]
        inject[name] = gain * inject_ix
        drive[name] = gain * drive_ix + extra
    return drive_vx, drive_ix, inject_vx, inject_ix, drive, inject


def synthetic_response(flip_z_a=False, scale_z_b=1.0):
    frequency = np.logspace(3, 6, 31)
    omega = 2 * np.pi * frequency
    one = np.ones_like(frequency, dtype=complex)
    drive, inject = {"v_in": pair(one), "v_bp": pair(one), "v_lp": pair(one)}, {}

    # A and B behind their strings
    for stage, string in (("a", "r5"), ("b", "r4")):
        scale, across = STRING[string]
        admittance = scale * G / UNITS[string] + 1j * omega * across
        fit = FOLLOWER[stage]
        copies = {f"i_z{stage}": (-1, fit["beta"] * (-1 if flip_z_a and stage == "a" else 1)
                                  * (scale_z_b if stage == "b" else 1), fit["tz"])}
        from_y = {f"i_z{stage}": FROM_Y[stage]}
        if stage == "a":
            copies["i_zca"] = (-1, COPY_AC["beta"], COPY_AC["tz"])
            from_y["i_zca"] = FROM_Y["ac"]
        vx, ix, vx2, ix2, currents, injected = stage_run(frequency, stage, admittance, copies, from_y)
        drive.update({f"v_x{stage}": pair(vx), f"v_x{stage}_end": pair(vx), f"i_x{stage}": pair(ix)})
        inject.update({f"v_x{stage}": pair(vx2), f"i_x{stage}": pair(ix2)})
        drive.update({name: pair(value) for name, value in currents.items()})
        inject.update({name: pair(value) for name, value in injected.items()})

    # S, R1 drawn as R5 with the unit's own conductance
    admittance = G / UNITS["r1"] + 1j * omega * STRING["r5"][1]
    fit = FOLLOWER["s"]
    vx, ix, vx2, ix2, currents, injected = stage_run(frequency, "s", admittance,
                                                     {"i_zs": (1, fit["beta"], fit["tz"])})
    drive.update({"v_xs": pair(vx), "i_zs": pair(currents["i_zs"])})
    inject.update({"v_xs": pair(vx2), "i_zs": pair(injected["i_zs"])})

    z = {"v_bp": pair(0.98 * one), "v_lp": pair(0.98 * one)}
    for stage, (conductance, capacitance) in Z_NODE.items():
        z[f"i_z{stage}"] = pair(-(conductance + 1j * omega * capacitance))
    return {"frequency": frequency.tolist(), "drive": drive, "inject": inject, "z": z}


# ----------------------------------------------------------------------------- stage fits

def test_stage_fit_recovers_every_block():
    fits = model_bench.fit_stages(synthetic_response(), G, UNITS)
    for stage, known in FOLLOWER.items():
        for key in ("alpha", "rx", "lx", "beta"):
            assert fits[stage][key] == pytest.approx(known[key], rel=1e-3), (stage, key)
        assert fits[stage]["fx"] == pytest.approx(known["fx"], rel=0.02), stage
        assert fits[stage]["tz"] == pytest.approx(known["tz"], rel=0.02), stage
    assert fits["ac"]["beta"] == pytest.approx(COPY_AC["beta"], rel=1e-3)
    for copy, (conductance, capacitance) in FROM_Y.items():
        assert fits[copy]["gy"] == pytest.approx(conductance, rel=0.01), copy
        assert fits[copy]["cy"] == pytest.approx(capacitance, rel=0.01), copy
    for string, (scale, across) in STRING.items():
        assert fits[string]["scale"] == pytest.approx(scale, rel=1e-3), string
        assert fits[string]["c"] == pytest.approx(across, rel=0.01), string
    for stage, (conductance, capacitance) in Z_NODE.items():
        assert fits[f"z{stage}"]["g"] == pytest.approx(conductance, rel=0.01)
        assert fits[f"z{stage}"]["c"] == pytest.approx(capacitance, rel=0.01)


def test_stage_fit_catches_a_swapped_copy():
    with pytest.raises(model_bench.FitError, match="Z of A"):
        model_bench.fit_stages(synthetic_response(flip_z_a=True), G, UNITS)


def test_stage_fit_catches_a_doubled_copy():
    with pytest.raises(model_bench.FitError, match="Z of B"):
        model_bench.fit_stages(synthetic_response(scale_z_b=2.0), G, UNITS)


def test_stage_fit_needs_points_in_its_span():
    response = synthetic_response()
    response["frequency"] = [f * 1e3 for f in response["frequency"]]
    with pytest.raises(model_bench.FitError):
        model_bench.fit_stages(response, G, UNITS)


# ----------------------------------------------------------------------------- unit and loop

def unit_figures(conductance):
    """Unit sweeps of pure conductances at codes 0, 15 and 31."""
    u = np.linspace(-0.2, 0.2, 81)
    return {str(code): (u.tolist(), (g * u).tolist()) for code, g in conductance.items()}


def test_unit_fit_recovers_odd_terms():
    u = np.linspace(-0.2, 0.2, 81)
    fit = model_bench.fit_unit(u, 30e-6 * (u + 4.0 * u ** 3 - 200.0 * u ** 5))
    assert fit["g"] == pytest.approx(30e-6, rel=1e-3)
    assert fit["c3"] == pytest.approx(4.0, rel=0.02)
    assert fit["c5"] == pytest.approx(-200.0, rel=0.05)


def test_unit_fit_keeps_the_sign_of_the_cubic():
    u = np.linspace(-0.2, 0.2, 81)
    assert model_bench.fit_unit(u, 30e-6 * (u - 4.0 * u ** 3))["c3"] == pytest.approx(-4.0, rel=0.02)


def test_loop_fit_passes_through_every_code():
    vc = {"0": 1.20, "15": 1.12, "31": 1.06}
    conductance = {0: 48e-6, 15: 33e-6, 31: 21e-6}
    loop = model_bench.fit_loop({"vc_code": vc, "unit": unit_figures(conductance)})
    for code in (0, 15, 31):
        v = loop["vc_mid"] + loop["vc_slope"] * (code - 15) + loop["vc_curve"] * (code - 15) ** 2
        assert v == pytest.approx(vc[str(code)], abs=1e-9)
        d = v - loop["vc_mid"]
        g = loop["g_unit"] * (1 + loop["g_slope"] * d + loop["g_curve"] * d * d)
        assert g == pytest.approx(conductance[code], rel=1e-6)


@pytest.mark.parametrize("order", [(0, 15, 31), (31, 15, 0)])
def test_buffer_fit_recovers_gain_and_resistance(order):
    conductance = {code: {0: 48e-6, 15: 33e-6, 31: 21e-6}[code] for code in order}
    g0, rout = 0.995, 1000.0
    load = lambda g: 2 * g / 4
    rows = {str(code): {band: {"g_s": g0 / (1 + rout * load(g))} for band in model_bench.BANDS}
            for code, g in conductance.items()}
    fit = model_bench.fit_buffer({"unit": unit_figures(conductance), "filter": rows}, "g_s", load)
    assert fit["gain"] == pytest.approx(g0, rel=1e-6)
    assert fit["rout"] == pytest.approx(rout, rel=1e-4)


# ----------------------------------------------------------------------------- string structure

def test_strings_are_counted_from_the_netlists(tmp_path):
    stage = os.path.join(ROOT, "spice", "stage_s.spice")
    assert model_bench.string_structure([os.path.join(ROOT, "spice", "kimos.spice"), stage]) == UNITS

    # R5 of five units, listed out of order, with a spare unit off the path
    netlist = tmp_path / "kimos.spice"
    netlist.write_text(".subckt kimos_open X_A BP X_B LP VC VCM VDD VSS\n"
                       "xr5c n2 n3 VC VCM VDD VSS mosres\nxr5a X_A n1 VC VCM VDD VSS mosres\n"
                       "xr5e n4 BP VC VCM VDD VSS mosres\nxr5b n1 n2 VC VCM VDD VSS mosres\n"
                       "xr5d n3\n+ n4 VC VCM VDD VSS mosres\nxspare n2 n9 VC VCM VDD VSS mosres\n"
                       "xr4 X_B LP VC VCM VDD VSS mosres\n.ends kimos_open\n")
    assert model_bench.string_structure([str(netlist), stage]) == {"r1": 4, "r5": 5, "r4": 1}


def test_a_missing_string_fails(tmp_path):
    netlist = tmp_path / "kimos.spice"
    netlist.write_text(".subckt kimos_open X_A BP X_B LP\nxr4 X_B LP VC VCM VDD VSS mosres\n.ends\n")
    with pytest.raises(kimos_bench.SimError):
        model_bench.string_structure([str(netlist), os.path.join(ROOT, "spice", "stage_s.spice")])


# ----------------------------------------------------------------------------- logs and inputs

def test_missing_stage_data_fails(tmp_path):
    with pytest.raises(kimos_bench.SimError):
        model_bench.read_columns(str(tmp_path / "stages_drive"), 3)


def test_garbled_stage_data_fails(tmp_path):
    data = tmp_path / "stages_drive"
    data.write_text("1e3 0.5 0.1\nsingular matrix\n")
    with pytest.raises(kimos_bench.SimError):
        model_bench.read_columns(str(data), 1)


def test_short_stage_data_fails(tmp_path):
    data = tmp_path / "stages_drive"
    data.write_text("\n".join("1e3 0.5 0.1 1e3 0.2" for _ in range(20)))
    with pytest.raises(kimos_bench.SimError):
        model_bench.read_columns(str(data), 2)


def test_log_without_its_figure_fails(tmp_path):
    deck = "* deck that prints another figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"other = 1\"\n.endc\n.end\n"
    with pytest.raises(kimos_bench.SimError, match="no figure"):
        kimos_bench.run(str(tmp_path), "empty", deck, ["f0_50k_hz"])


def test_signed_worst_keeps_sign_in_both_orders():
    assert model_bench.signed_worst([0.5, -2.0]) == -2.0
    assert model_bench.signed_worst([-2.0, 0.5]) == -2.0
    assert model_bench.signed_worst([1.0, -0.3]) == 1.0


def test_card_without_parameters_fails(tmp_path):
    card = tmp_path / "empty.card"
    card.write_text(".model kimos_va kimos_model\n")
    with pytest.raises(kimos_bench.SimError):
        model_bench.card_lines(str(card))


def test_missing_corner_line_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no temperature\n.param vdd=1.8\n")
    with pytest.raises(kimos_bench.SimError):
        model_bench.corner_conditions(str(header))


# ----------------------------------------------------------------------------- ideal model

def test_ideal_model_meets_the_khn_equations(tmp_path, monkeypatch):
    # ideal ICFOAs and buffers, 30 kohm units and 100 pF or 400 pF banks
    monkeypatch.chdir(ROOT)
    card = tmp_path / "ideal.card"
    card.write_text(".model kimos_va kimos_model\n"
                    "+ g_unit = 33.333u g_slope = 0 g_curve = 0 c_fixed = 100p c_switched = 300p\n"
                    "+ rx_s = 1 rx_a = 1 rx_b = 1 cx_s = 0 cx_a = 0 cx_b = 0 cz_s = 0 cz_a = 0\n"
                    "+ gz_s = 0 gz_a = 0 rout_s = 1 rout_a = 1\n")
    osdi = model_bench.compile_model(str(tmp_path))
    model = model_bench.model_run(str(tmp_path), "27", "1.8", model_bench.card_lines(str(card)), osdi)

    # the 1 kohm source carries the 2V/R1 of the input string
    source_db = -20 * np.log10(1 + 2 * 1e3 / 120e3)
    for band, c in (("50k", 100e-12), ("12k5", 400e-12)):
        expected = khn.design(30e3, c)
        assert model[band]["f0"] == pytest.approx(expected["f0"], rel=0.005)
        assert model[band]["q"] == pytest.approx(expected["q"], rel=0.01)
        assert model[band]["gain_db"] == pytest.approx(source_db, abs=0.02)
        assert model[band]["f0_own"] == pytest.approx(expected["f0"], rel=0.005)
        assert model[band]["q_own"] == pytest.approx(expected["q"], rel=0.01)
        bound = 20 * np.log10(np.sqrt(1 + expected["q"] ** 2 * (3 - 1 / 3) ** 2))
        assert model[band]["h3_rejection_db"] == pytest.approx(bound, abs=0.1)
