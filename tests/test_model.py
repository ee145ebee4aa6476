import math
import os

import numpy as np
import pytest

from amrel import model
from amrel.measure import MeasureError
from amrel.model import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases")

OMEGA_IF = 2 * math.pi * model.IF_FREQUENCY


def printed(**complexes):
    values = {}
    for name, value in complexes.items():
        values[f"{name}_re"] = complex(value).real
        values[f"{name}_im"] = complex(value).imag
    return values


def port_values(**changes):
    values = {"supply_a": 0.0116, "pin_a": 1e-4, "iref_v": 1.84, "out_v": 1.2}
    values.update(printed(
        z_rf=1 / (0.017 + 1j * 2 * math.pi * 60e9 * 40e-15),
        z_lo=1 / (0.0087 + 1j * 2 * math.pi * 59.9e9 * 5e-15),
        z_mix=1 / (1 / 630 + 1j * OMEGA_IF * 0.67e-12),
        a_loaded=0.9,
        a_open=0.97,
    ))
    values.update(changes)
    return values


# PORTS

def test_ports_give_back_known_elements():
    fit = model.fit_ports(port_values(), "case")
    assert fit["g_rf"] == pytest.approx(0.017)
    assert fit["c_rf"] == pytest.approx(40e-15)
    assert fit["c_lo"] == pytest.approx(5e-15)
    assert fit["r_load"] == pytest.approx(630)
    assert fit["c_load"] == pytest.approx(0.67e-12)
    assert fit["r_ref"] == pytest.approx(18400)
    assert fit["gain_follower"] == pytest.approx(0.97)


def test_follower_output_resistance_reproduces_the_loaded_gain():
    fit = model.fit_ports(port_values(), "case")
    load = 1 / (1 / model.LOAD_OHMS + 1j * OMEGA_IF * model.LOAD_FARADS)
    loaded = fit["gain_follower"] * load / (load + fit["r_out"])
    assert abs(loaded) == pytest.approx(0.9, rel=1e-9)


def test_ports_refuse_an_inductive_port():
    values = port_values(**printed(z_rf=1 / (0.017 - 0.01j)))
    with pytest.raises(ModelError, match="rf port"):
        model.fit_ports(values, "case")


def test_ports_refuse_a_missing_figure():
    values = port_values()
    del values["a_open_im"]
    with pytest.raises(ModelError, match="a_open_im"):
        model.fit_ports(values, "case")


def test_printed_values_read_scalars_only():
    text = "supply_a = 1.5e-02\nIndex   time\n0   1.0 2.0\nz_rf_re = -3.3e+01\n"
    assert model.printed_values(text) == {"supply_a": 0.015, "z_rf_re": -33.0}


# LIMITER

LO_OMEGA = 2 * np.pi * model.LO_FREQUENCY


def synthetic_lo(limit, knee, pole, levels):
    """Quad base waveforms: a tanh limiter's odd harmonics through two equal poles (none at pole None)."""
    time = np.arange(0, model.LO_WINDOW[1] + 1e-12, 0.2e-12)
    theta = (np.arange(4096) + 0.5) * 2 * np.pi / 4096
    records = {}
    for level, amplitude in enumerate(levels):
        limited = np.tanh(amplitude * np.sin(theta) / knee)
        base = np.zeros_like(time)
        for order in range(1, 16, 2):
            coefficient = 2 * np.mean(limited * np.sin(order * theta))
            passed = 1 if pole is None else 1 / (1 + 1j * order * model.LO_FREQUENCY / pole) ** 2
            base += limit * coefficient * abs(passed) * np.sin(order * LO_OMEGA * time + np.angle(passed))
        records[level] = {"time": time, "vlo": amplitude * np.sin(LO_OMEGA * time), "vq": base}
    return records


def test_limiter_fit_finds_known_swing_knee_and_pole():
    records = synthetic_lo(1.1, 0.25, 32e9, [0.5, 0.7, 1.0, 1.5])
    fit, _, base, worst, harmonic_worst = model.fit_limiter(records, "case")
    assert fit["v_limit"] == pytest.approx(1.1, rel=1e-3)
    assert fit["v_knee"] == pytest.approx(0.25, rel=1e-3)
    assert fit["lo_pole"] == pytest.approx(32e9, rel=1e-3)
    assert worst < 1e-4 and harmonic_worst < 1e-3
    assert base[-1] == pytest.approx(1.1 * model.harmonic(1.5, 0.25, 1) / (1 + (model.LO_FREQUENCY / 32e9) ** 2), rel=1e-4)


def test_limiter_without_poles_keeps_its_swing():
    fit, _, _, worst, _ = model.fit_limiter(synthetic_lo(0.25, 0.3, None, [0.2, 0.5, 1.0, 1.5]), "case")
    assert fit["v_limit"] == pytest.approx(0.25, rel=1e-3)
    assert fit["v_knee"] == pytest.approx(0.3, rel=1e-3)
    assert fit["lo_pole"] == pytest.approx(model.LO_POLE_RANGE[1] * model.LO_FREQUENCY, rel=1e-3)
    assert worst < 1e-4


def test_limiter_fit_tells_swing_from_knee_either_way():
    fit, _, _, _, _ = model.fit_limiter(synthetic_lo(0.4, 0.15, 60e9, [0.1, 0.3, 0.9]), "case")
    assert fit["v_limit"] == pytest.approx(0.4, rel=1e-3)
    assert fit["v_knee"] == pytest.approx(0.15, rel=1e-3)
    assert fit["lo_pole"] == pytest.approx(60e9, rel=1e-3)


@pytest.mark.parametrize("pole", [30e9, 120e9])
def test_limiter_pole_follows_the_third_harmonic_both_ways(pole):
    fit, _, _, _, _ = model.fit_limiter(synthetic_lo(0.5, 0.3, pole, [0.3, 0.6, 1.2]), "case")
    assert fit["lo_pole"] == pytest.approx(pole, rel=1e-3)


def test_limiter_fit_refuses_a_missing_column():
    records = synthetic_lo(0.25, 0.3, 60e9, [0.2, 0.5, 1.0])
    del records[1]["vq"]
    with pytest.raises(ModelError, match="level 1 has no vq"):
        model.fit_limiter(records, "case")


# TRANSCONDUCTOR

IMPEDANCE = 0.136 - 4.08j
LEVELS = {-40: 3.2e-3, -16: 51e-3, -10: 102e-3, -6: 161e-3}


def synthetic_gm(a1, a3, a5, levels=LEVELS, impedance=IMPEDANCE, stop=model.GM_WINDOW[1]):
    """Static quad records: an odd polynomial of the port voltage, seen through the output impedance."""
    time = np.arange(0, stop + 1e-12, 0.25e-12)
    omega = 2 * np.pi * model.RF_FREQUENCY
    shift = np.angle(impedance) / omega
    records = {}
    for level, amplitude in levels.items():
        port = amplitude * np.sin(omega * time)
        delayed = amplitude * np.sin(omega * (time + shift))
        current = a1 * delayed + a3 * delayed**3 + a5 * delayed**5
        records[level] = {"time": time, "vrf": port, "vmix": abs(impedance) * current}
    return records


def test_transconductor_fit_reads_back_an_odd_polynomial():
    fit, amplitudes, gains, worst = model.fit_transconductor(synthetic_gm(9.2e-3, -0.06, 0.02), IMPEDANCE, "case")
    assert fit["a1"] == pytest.approx(9.2e-3, rel=1e-6)
    assert fit["a3"] == pytest.approx(-0.06, rel=1e-4)
    assert fit["a5"] == pytest.approx(0.02, rel=1e-3)
    assert worst < 1e-6
    assert list(amplitudes) == pytest.approx(sorted(LEVELS.values()), rel=1e-9)
    assert gains[0] > gains[-1]


def test_transconductor_fit_follows_the_output_impedance():
    records = synthetic_gm(9.2e-3, -0.06, 0.0)
    fit, _, _, _ = model.fit_transconductor(records, 2 * IMPEDANCE, "case")
    assert fit["a1"] == pytest.approx(4.6e-3, rel=1e-6)
    assert fit["a3"] == pytest.approx(-0.03, rel=1e-4)


def test_transconductor_fit_sign_of_the_cubic_term_follows_compression():
    compressing, _, _, _ = model.fit_transconductor(synthetic_gm(9.2e-3, -0.06, 0.0), IMPEDANCE, "case")
    expanding, _, _, _ = model.fit_transconductor(synthetic_gm(9.2e-3, 0.06, 0.0), IMPEDANCE, "case")
    assert compressing["a3"] == pytest.approx(-0.06, rel=1e-4)
    assert expanding["a3"] == pytest.approx(0.06, rel=1e-4)


def test_transconductor_fit_reads_the_levels_in_any_order():
    # the level names run against the amplitudes, so the fit must sort by amplitude
    reversed_levels = dict(zip(sorted(LEVELS, reverse=True), sorted(LEVELS.values())))
    forward, _, _, _ = model.fit_transconductor(synthetic_gm(9.2e-3, -0.06, 0.02), IMPEDANCE, "case")
    backward, amplitudes, _, _ = model.fit_transconductor(
        synthetic_gm(9.2e-3, -0.06, 0.02, levels=reversed_levels), IMPEDANCE, "case"
    )
    assert list(amplitudes) == sorted(amplitudes)
    for name in ("a1", "a3", "a5"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-6)


WIDE_LEVELS = {-40: 3.2e-3, -30: 10e-3, -20: 32e-3, -16: 51e-3, -10: 102e-3, -6: 161e-3}


@pytest.mark.parametrize("outlier", [-40, -6])
@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_transconductor_fit_error_shows_one_bad_level_at_either_end(outlier, scale):
    records = synthetic_gm(9.2e-3, -0.06, 0.0, levels=WIDE_LEVELS)
    records[outlier]["vmix"] = records[outlier]["vmix"] * scale
    _, _, _, worst = model.fit_transconductor(records, IMPEDANCE, "case")
    assert 4e-4 < worst < 2e-2


def test_transconductor_fit_refuses_too_few_or_too_close_levels():
    records = synthetic_gm(9.2e-3, -0.06, 0.0)
    with pytest.raises(ModelError, match="fewer than 3"):
        model.fit_transconductor({level: records[level] for level in (-40, -6)}, IMPEDANCE, "case")
    close = synthetic_gm(9.2e-3, -0.06, 0.0, levels={-40: 3.2e-3, -16: 51e-3, -15: 55e-3})
    with pytest.raises(ModelError, match="times apart"):
        model.fit_transconductor(close, IMPEDANCE, "case")


def test_transconductor_fit_refuses_a_missing_column_and_a_short_record():
    records = synthetic_gm(9.2e-3, -0.06, 0.0)
    del records[-10]["vmix"]
    with pytest.raises(ModelError, match="level -10 has no vmix"):
        model.fit_transconductor(records, IMPEDANCE, "case")
    short = synthetic_gm(9.2e-3, -0.06, 0.0, stop=1.4e-9)
    with pytest.raises(MeasureError, match="truncated"):
        model.fit_transconductor(short, IMPEDANCE, "case")


def test_garbled_gm_record_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        model.records(os.path.join(CASES, "model_gm_garbled"), "gm")


def test_small_signal_gm_is_the_norton_current():
    values = printed(v_out=0.0334 + 0.0175j, z_out=0.136 - 4.08j)
    gm, impedance = model.small_signal_gm(values, "case")
    assert gm == pytest.approx(abs((0.0334 + 0.0175j) / (0.136 - 4.08j)))
    assert impedance == 0.136 - 4.08j
    del values["z_out_re"]
    with pytest.raises(ModelError, match="z_out_re"):
        model.small_signal_gm(values, "case")
    with pytest.raises(ModelError, match="zero"):
        model.small_signal_gm(printed(v_out=0.03, z_out=0), "case")


@pytest.mark.parametrize("a1, ac_a1", [(9.8e-3, 9.2e-3), (9.2e-3, 9.8e-3)])
def test_small_signal_check_refuses_six_percent_either_way(a1, ac_a1):
    with pytest.raises(ModelError, match="differ"):
        model.check_small_signal(a1, ac_a1, "case")
    model.check_small_signal(a1, a1 * 1.04, "case")
    model.check_small_signal(a1 * 1.04, a1, "case")


# SWITCHING CURVE

def switching_log(swing, v_switch, sharpness, phase, offsets):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for offset in offsets:
        value = swing * model.steering(offset / v_switch, sharpness) * np.exp(1j * phase)
        lines.append(f"switching {offset:.6e} {value.real:.9e} {value.imag:.9e}")
    return "\n".join(lines)


OFFSETS = np.linspace(-0.3, 0.3, 31)


def test_steering_is_linear_inside_and_saturates_outside():
    assert model.steering(np.array([0.0]), 4.0)[0] == pytest.approx(0.0, abs=1e-15)
    assert model.steering(np.array([50.0, -50.0]), 4.0) == pytest.approx([1.0, -1.0], rel=1e-12)
    assert model.steering(np.array([0.5]), 40.0)[0] == pytest.approx(0.5, rel=1e-9)
    slope = (model.steering(np.array([1e-6]), 2.0)[0] - model.steering(np.array([-1e-6]), 2.0)[0]) / 2e-6
    assert slope == pytest.approx(math.tanh(2.0), rel=1e-6)


@pytest.mark.parametrize("phase", [0.3, 2.9, -1.2])
def test_switching_fit_finds_known_voltage_and_sharpness_at_any_phase(phase):
    offsets, transfer = model.switching_curve(switching_log(0.036, 0.15, 4.4, phase, OFFSETS), "case")
    switching, worst = model.fit_switching(offsets, transfer, "case")
    assert switching["v_switch"] == pytest.approx(0.15, rel=1e-4)
    assert switching["sharpness"] == pytest.approx(4.4, rel=1e-3)
    assert worst < 1e-4


def test_switching_fit_reads_either_sign_of_the_curve():
    rising, _ = model.fit_switching(*model.switching_curve(switching_log(0.036, 0.08, 2.0, 0.0, OFFSETS), "case"), "case")
    falling, _ = model.fit_switching(*model.switching_curve(switching_log(-0.036, 0.08, 2.0, 0.0, OFFSETS), "case"), "case")
    assert rising["v_switch"] == pytest.approx(0.08, rel=1e-4)
    assert falling["v_switch"] == pytest.approx(0.08, rel=1e-4)
    assert falling["sharpness"] == pytest.approx(2.0, rel=1e-3)


def test_switching_curve_refuses_garbled_and_short_logs():
    with pytest.raises(ModelError, match="cannot read"):
        model.switching_curve("switching 0.1 2.0e-3 nan-ish", "case")
    with pytest.raises(ModelError, match="fewer than 8"):
        model.switching_curve(switching_log(0.036, 0.14, 3.0, 0.0, OFFSETS[:5]), "case")


def test_record_names_carry_spice_suffixes(tmp_path):
    for name in ("gm_5m.dat", "gm_-16.dat"):
        (tmp_path / name).write_text("time vrf\n0 0\n1e-12 1\n")
    found = model.records(str(tmp_path), "gm")
    assert sorted(found) == pytest.approx([-16, 5e-3])


def test_missing_records_fail(tmp_path):
    with pytest.raises(ModelError, match="no gm"):
        model.records(str(tmp_path), "gm")


# STEP OF THE MODEL'S OWN RUNS

def test_model_step_is_a_fraction_of_the_decks_last_step():
    deck = "title\n.param tstep=0.4p\n.control\ntran $&tstep 15n\n.endc\n.param tstep=0.8p\n.end\n"
    scaled = model.with_step(deck, 0.25, "case")
    assert scaled.splitlines()[-2:] == [".param tstep=2e-13", ".end"]


def test_model_step_without_a_step_fails():
    with pytest.raises(ModelError, match="no .param tstep"):
        model.with_step("title\ntran 0.4p 15n\n.end\n", 0.25, "case")
