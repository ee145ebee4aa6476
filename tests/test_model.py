import math

import numpy as np
import pytest

from amrel import model
from amrel.model import ModelError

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

def synthetic_lo(limit, knee, levels):
    time = np.arange(0, model.LO_WINDOW[1] + 1e-12, 0.2e-12)
    records = {}
    for level, amplitude in enumerate(levels):
        port = amplitude * np.sin(2 * np.pi * model.LO_FREQUENCY * time)
        records[level] = {"time": time, "vlo": port, "vq": limit * np.tanh(port / knee)}
    return records


def test_limiter_fit_finds_known_swing_and_knee():
    fit, _, _, worst = model.fit_limiter(synthetic_lo(0.25, 0.3, [0.2, 0.5, 1.0, 1.5]), "case")
    assert fit["v_limit"] == pytest.approx(0.25, rel=1e-3)
    assert fit["v_knee"] == pytest.approx(0.3, rel=1e-3)
    assert worst < 1e-4


def test_limiter_fit_tells_swing_from_knee_either_way():
    fit, _, _, _ = model.fit_limiter(synthetic_lo(0.4, 0.15, [0.1, 0.3, 0.9]), "case")
    assert fit["v_limit"] == pytest.approx(0.4, rel=1e-3)
    assert fit["v_knee"] == pytest.approx(0.15, rel=1e-3)


# QUAD AND TRANSCONDUCTOR

def synthetic_quad(a1, a3, a5, v_switch, quad_gain, fit, amplitudes, lo_peak):
    """IF amplitude at the load for a cubic Gm times a tanh quad, from the describing function."""
    time = np.arange(0, model.CONV_WINDOW[1] + 1e-12, 0.25e-12)
    theta = (np.arange(512) + 0.5) * 2 * np.pi / 512
    base = fit["v_limit"] * np.tanh(lo_peak * np.sin(theta) / fit["v_knee"])
    switching = 2 * np.mean(np.tanh(base / v_switch) * np.sin(theta))
    load = abs(1 / (1 / fit["r_load"] + 1j * OMEGA_IF * fit["c_load"]))
    records = {}
    for amplitude in amplitudes:
        describing = quad_gain * a1 + 0.75 * a3 * amplitude**2 + 0.625 * a5 * amplitude**4
        mix = load * describing * amplitude * switching / 2
        records[amplitude] = {
            "time": time,
            "vrf": amplitude * np.sin(2 * np.pi * model.RF_FREQUENCY * time),
            "vlo": lo_peak * np.sin(2 * np.pi * model.LO_FREQUENCY * time),
            "vmix": mix * np.cos(2 * np.pi * model.IF_FREQUENCY * time),
        }
    return records


FIT = {"v_limit": 0.25, "v_knee": 0.27, "r_load": 630, "c_load": 0.67e-12, "v_switch": 0.14}
AMPLITUDES = [5e-3, 70e-3, 140e-3]


def test_quad_fit_finds_quad_gain_and_odd_terms():
    records = synthetic_quad(9e-3, -0.05, 0.4, 0.14, 1.05, FIT, AMPLITUDES, 1.0)
    quad, _, _ = model.fit_quad(records, 9e-3, FIT, "case")
    assert quad["quad_gain"] == pytest.approx(1.05, rel=1e-3)
    assert quad["a1"] == pytest.approx(1.05 * 9e-3, rel=1e-3)
    assert quad["a3"] == pytest.approx(-0.05, rel=1e-2)
    assert quad["a5"] == pytest.approx(0.4, rel=5e-2)


def test_quad_fit_refuses_a_factor_of_two_in_gm():
    records = synthetic_quad(9e-3, -0.05, 0.0, 0.14, 1.0, FIT, AMPLITUDES, 1.0)
    with pytest.raises(ModelError, match="static Gm current"):
        model.fit_quad(records, 18e-3, FIT, "case")
    with pytest.raises(ModelError, match="static Gm current"):
        model.fit_quad(records, 4e-3, FIT, "case")


def test_quad_fit_sign_of_the_cubic_term_follows_compression():
    compressing = synthetic_quad(9e-3, -0.05, 0.0, 0.14, 1.0, FIT, AMPLITUDES, 1.0)
    expanding = synthetic_quad(9e-3, 0.05, 0.0, 0.14, 1.0, FIT, AMPLITUDES, 1.0)
    assert model.fit_quad(compressing, 9e-3, FIT, "case")[0]["a3"] < 0
    assert model.fit_quad(expanding, 9e-3, FIT, "case")[0]["a3"] > 0


# SWITCHING CURVE

def switching_log(swing, v_switch, phase, offsets):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for offset in offsets:
        value = swing * math.tanh(offset / v_switch) * np.exp(1j * phase)
        lines.append(f"switching {offset:.6e} {value.real:.9e} {value.imag:.9e}")
    return "\n".join(lines)


OFFSETS = np.linspace(-0.3, 0.3, 31)


@pytest.mark.parametrize("phase", [0.3, 2.9, -1.2])
def test_switching_fit_finds_known_voltage_at_any_phase(phase):
    offsets, transfer = model.switching_curve(switching_log(0.036, 0.14, phase, OFFSETS), "case")
    v_switch, worst = model.fit_switching(offsets, transfer, "case")
    assert v_switch == pytest.approx(0.14, rel=1e-4)
    assert worst < 1e-4


def test_switching_fit_reads_either_sign_of_the_curve():
    rising = model.fit_switching(*model.switching_curve(switching_log(0.036, 0.05, 0.0, OFFSETS), "case"), "case")
    falling = model.fit_switching(*model.switching_curve(switching_log(-0.036, 0.05, 0.0, OFFSETS), "case"), "case")
    assert rising[0] == pytest.approx(0.05, rel=1e-4)
    assert falling[0] == pytest.approx(0.05, rel=1e-4)


def test_switching_curve_refuses_garbled_and_short_logs():
    with pytest.raises(ModelError, match="cannot read"):
        model.switching_curve("switching 0.1 2.0e-3 nan-ish", "case")
    with pytest.raises(ModelError, match="fewer than 8"):
        model.switching_curve(switching_log(0.036, 0.14, 0.0, OFFSETS[:5]), "case")


def test_transconductor_is_the_norton_current():
    values = printed(v_out=0.03 + 0.02j, z_out=0.1 - 4j)
    assert model.fit_transconductor(values, "case") == pytest.approx(abs((0.03 + 0.02j) / (0.1 - 4j)))


def test_record_names_carry_spice_suffixes(tmp_path):
    for name in ("quad_5m.dat", "quad_140m.dat"):
        (tmp_path / name).write_text("time vrf\n0 0\n1e-12 1\n")
    found = model.records(str(tmp_path), "quad")
    assert sorted(found) == pytest.approx([5e-3, 140e-3])


def test_missing_records_fail(tmp_path):
    with pytest.raises(ModelError, match="no quad"):
        model.records(str(tmp_path), "quad")
