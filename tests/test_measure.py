import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrel.measure import (MeasureError, image_rejection, period_peak, read_record, running_integral,
                           tone)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

RF = 60e9
IF = 100e6
LO = RF - IF
START = 2e-9
STOP = 12e-9
END = 13e-9
WINDOW = ["--start", START, "--stop", STOP]
SAMPLES_PER_PERIOD = 40


# RECORD BUILDING

def uneven_time(end, step, rng, jitter=0.4):
    count = int(end / (step * (1 - jitter))) + 2
    steps = step * (1 + jitter * rng.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, end) + 1]


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names).rstrip()
    np.savetxt(path, table, fmt="% .8e", header=header, comments="")
    return path


def cosine(peak, frequency, time, phase=0.0):
    return peak * np.cos(2 * np.pi * frequency * time + phase)


def mixer_columns(rng, gain_db, rf=RF, vrf_peak=0.01):
    time = uneven_time(END, 1 / rf / SAMPLES_PER_PERIOD, rng)
    vif_peak = vrf_peak * 10 ** (gain_db / 20)

    # tone, DC and neighbour bins
    vrf = (
        cosine(vrf_peak, rf, time, 0.7)
        + cosine(2 * vrf_peak, rf - IF, time)
        + cosine(2 * vrf_peak, rf + IF, time, 1.9)
        + 0.05
    )
    vif = (
        cosine(vif_peak, IF, time, -1.1)
        + cosine(2 * vif_peak, 2 * IF, time, 0.4)
        + cosine(0.01, rf - IF, time)
        + 0.5
    )
    return {"time": time, "vif": vif, "vrf": vrf}


# COMMAND LINE

def run(*arguments, directory=None, environment_directory=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)

    # Hold each run to one thread; otherwise the numpy thread pool spins on every core.
    environment["OMP_NUM_THREADS"] = "1"
    environment["OPENBLAS_NUM_THREADS"] = "1"
    if environment_directory is not None:
        environment["SIGNOFF_DIR"] = str(environment_directory)

    command = [sys.executable, "-m", "amrel.measure", *map(str, arguments)]
    if directory is not None:
        command += ["--dir", str(directory)]
    return subprocess.run(
        command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ") if " = " in line else line.split(": ")
        values[name] = value
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# TONE

@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 7, endpoint=False))
@pytest.mark.parametrize("jitter", [0.0, 0.4, 0.9])
def test_tone_amplitude_ignores_phase_and_steps(phase, jitter):
    rng = np.random.default_rng(11)
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng, jitter)
    value = cosine(0.01, RF, time, phase) + cosine(0.03, RF + IF, time)

    amplitude = tone(time, value, RF, START, STOP)

    assert abs(amplitude) == pytest.approx(0.01, rel=5e-4)
    assert np.angle(amplitude * np.exp(-1j * phase)) == pytest.approx(0, abs=5e-4)


def test_tone_at_zero_frequency_is_window_mean():
    rng = np.random.default_rng(12)
    time = uneven_time(END, 50e-12, rng)
    value = 0.3 + cosine(0.2, IF, time) + np.where(time < START - 0.1e-9, 5.0, 0.0)

    assert tone(time, value, 0, START, STOP) == pytest.approx(0.3, abs=1e-6)


def test_tone_interpolates_window_edges_between_samples():
    time = np.array([0.0, 0.3, 0.55, 1.2, 1.7])
    value = 2 * time

    assert tone(time, value, 0, 0.1, 1.5).real == pytest.approx(1.6)


@pytest.mark.parametrize(
    ("start", "stop", "frequency", "message"),
    [
        (START, 14e-9, IF, "truncated"),
        (-1e-9, 9e-9, IF, "starts at"),
        (START, 11.9e-9, IF, "not a whole number"),
        (START, STOP + 5e-12, RF, "not a whole number"),
        (START, STOP, 20 * RF, "samples per period"),
    ],
)
def test_tone_refuses_bad_window(start, stop, frequency, message):
    rng = np.random.default_rng(13)
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng)
    value = cosine(0.01, RF, time)

    with pytest.raises(MeasureError, match=message):
        tone(time, value, frequency, start, stop)


def test_tone_refuses_bad_samples():
    time = np.linspace(0, 1, 65)
    value = cosine(1.0, 1.0, time)

    with pytest.raises(MeasureError, match="strictly increasing"):
        tone(np.concatenate((time[:30], time[29:])), np.concatenate((value[:30], value[29:])),
             1.0, 0, 1)
    value[40] = np.inf
    with pytest.raises(MeasureError, match="NaN or inf"):
        tone(time, value, 1.0, 0, 1)


# PEAK OVER EACH LO PERIOD

PEAK_SWING = 0.3
PEAK_TOLERANCE = 1e-3 * PEAK_SWING
PEAK_RAMP = 0.2e-9
LAST_CREST = 39  # in LO periods; the record ends half a period later


def crest_wave(time, crest, shape):
    phase = 2 * np.pi * LO * (time - crest)
    values = 1.0 + PEAK_SWING * np.cos(phase)
    if shape == "ripple":
        values += 0.2 * PEAK_SWING * np.cos(2 * phase)
    elif shape == "drift":
        values += 0.5 * (1 - np.exp(-time / PEAK_RAMP))
    return values


def crest_times(samples_per_period, offset):
    """Even steps, and the last crest, offset steps after a sample."""
    step = 1 / LO / samples_per_period
    time = step * np.arange(int((LAST_CREST + 0.5) * samples_per_period) + 1)
    return time, step * (LAST_CREST * samples_per_period + offset)


# The drift moves the peak off the crest, so it is found on a fine grid.
def true_peak(crest, shape):
    dense = crest + np.linspace(-0.25, 0.25, 20001) / LO
    values = crest_wave(dense, crest, shape)
    index = int(np.argmax(values))
    return values[index], dense[index]


@pytest.mark.parametrize("shape", ["sine", "ripple", "drift"])
@pytest.mark.parametrize("offset", [0.0, 0.5])
@pytest.mark.parametrize("samples_per_period", [21, 12])
def test_period_peak_reads_the_crest_between_samples(samples_per_period, offset, shape):
    time, crest = crest_times(samples_per_period, offset)
    values = crest_wave(time, crest, shape)
    expected, expected_at = true_peak(crest, shape)

    peak, at, residual = period_peak(time, values, LO)

    if shape != "drift":
        assert expected == pytest.approx({"sine": 1.3, "ripple": 1.36}[shape], abs=1e-12)
    assert peak == pytest.approx(expected, abs=PEAK_TOLERANCE)
    assert residual < 1e-4

    # A steady wave crests as high in every period, so only its phase is checked there.
    if shape == "drift":
        assert at == pytest.approx(expected_at, abs=1e-3 / LO)
    else:
        assert abs(math.remainder((at - expected_at) * LO, 1)) < 1e-3

    sampled_miss = expected - np.max(values)
    if offset:
        assert sampled_miss > PEAK_TOLERANCE
    else:
        assert sampled_miss < PEAK_TOLERANCE


def test_period_peak_with_shortened_steps():
    time, crest = crest_times(21, 0.5)
    expected, expected_at = true_peak(crest, "drift")

    # ngspice shortens a step here and there
    rng = np.random.default_rng(14)
    shortened = time[:-1][rng.uniform(size=time.size - 1) < 0.2] + 0.3 * (time[1] - time[0])
    time = np.sort(np.concatenate((time, shortened)))

    peak, at, _ = period_peak(time, crest_wave(time, crest, "drift"), LO)

    assert peak == pytest.approx(expected, abs=PEAK_TOLERANCE)
    assert at == pytest.approx(expected_at, abs=1e-3 / LO)


def test_period_peak_is_never_below_the_samples():
    time, crest = crest_times(21, 0.0)
    values = crest_wave(time, crest, "sine")
    values[100] += 0.5

    peak, at, residual = period_peak(time, values, LO)

    assert peak == values[100]
    assert at == time[100]
    assert residual > 0.01


@pytest.mark.parametrize(
    ("change", "message"),
    [
        ("coarse", "8.00 samples per LO period of 5.99e[+]10 Hz, fewer than the 10"),
        ("gap", "4.20 samples per LO period"),
        ("short", "less than one LO period"),
        ("nan", "NaN or inf"),
    ],
)
def test_period_peak_refuses_bad_record(change, message):
    time, crest = crest_times(8 if change == "coarse" else 21, 0.0)
    values = crest_wave(time, crest, "sine")
    if change == "gap":
        time, values = np.delete(time, range(100, 104)), np.delete(values, range(100, 104))
    elif change == "short":
        time, values = time[:17], values[:17]
    elif change == "nan":
        values[50] = np.nan

    with pytest.raises(MeasureError, match=message):
        period_peak(time, values, LO)


# RECORDS

def test_read_record_returns_named_columns():
    record = read_record(CASES / "good.dat")

    assert list(record) == ["time", "vif", "vrf"]
    assert len(record["time"]) == 33
    assert record["time"][-1] == 1.0
    assert record["vrf"][1] == pytest.approx(0.1 * math.cos(2 * math.pi * 2 / 32))


# CONVERSION GAIN

def test_conv_known_gain(tmp_path):
    rng = np.random.default_rng(21)
    columns = mixer_columns(rng, 20 * math.log10(2.5))
    write_record(tmp_path / "conv.dat", columns)

    record = read_record(tmp_path / "conv.dat")
    vrf = tone(record["time"], record["vrf"], RF, START, STOP)
    vif = tone(record["time"], record["vif"], IF, START, STOP)
    assert abs(vrf) == pytest.approx(0.01, rel=1e-3)
    assert abs(vif) == pytest.approx(0.025, rel=1e-3)

    result = run("conv", "--rf", RF, "--if", IF, *WINDOW, directory=tmp_path)
    values = figures(result)
    assert float(values["gain_db"]) == pytest.approx(7.9588, abs=0.01)
    assert float(values["vrf_peak_v"]) == pytest.approx(0.01, rel=1e-3)
    assert float(values["vif_peak_v"]) == pytest.approx(0.025, rel=1e-3)


def test_dir_option_wins_over_environment(tmp_path):
    data = tmp_path / "data"
    empty = tmp_path / "empty"
    data.mkdir()
    empty.mkdir()
    write_record(data / "bench.dat", mixer_columns(np.random.default_rng(22), 4.0))
    arguments = ["conv", "--rf", RF, "--if", IF, *WINDOW, "--file", "bench.dat"]

    from_environment = figures(run(*arguments, environment_directory=data))
    from_option = figures(run(*arguments, directory=data, environment_directory=empty))

    assert float(from_environment["gain_db"]) == pytest.approx(4.0, abs=0.01)
    assert from_option == from_environment
    assert_fails(run(*arguments, environment_directory=empty), "cannot read")
    assert_fails(run(*arguments), "SIGNOFF_DIR")


# COMPRESSION AND DEVICE LIMITS

DEVICES = ["q1", "q2", "q3"]
VCE_CREST = 60 / LO  # an LO crest near 1 ns, before the window

# The fit over the period that begins at the crest of a bump 0.2 ns wide reads 0.06 mV high.
VCE_TOLERANCE = 1e-4


def device_columns(time, vce_worst, vbe_worst, quad_worst):
    columns = {}
    for index, device in enumerate(DEVICES):
        columns[f"vce_{device}"] = 1.0 + 0.1 * index + cosine(0.2, LO, time)
        columns[f"vbe_{device}"] = np.full_like(time, 0.82 + 0.02 * index)
        columns[f"iq_{device}"] = 2e-3 + cosine(0.5e-3, IF, time)
        columns[f"igm_{device}"] = 2.4e-3 + cosine(0.5e-3, IF, time)

    # Place each extreme outside the window, so that a search held to the window misses it.
    # The VCE bump is smooth and centred on an LO crest, so that the peak is exactly 1.55 V.
    if vce_worst:
        crest = 1.2 + 0.1 * DEVICES.index(vce_worst)
        columns[f"vce_{vce_worst}"] += (1.55 - crest) * np.exp(-(((time - VCE_CREST) / 0.2e-9) ** 2))
    if vbe_worst:
        columns[f"vbe_{vbe_worst}"][np.abs(time - 12.5e-9) < 0.1e-9] = -0.45
    if quad_worst:
        columns[f"iq_{quad_worst}"][np.abs(time - 0.6e-9) < 0.1e-9] = 0.4e-3
    return columns


def with_lo_drive(columns, lo_peak=0.3, swing_p=1.5e-3, swing_n=1.5e-3, standing=2e-3):
    time = columns["time"]
    columns["vlob"] = cosine(lo_peak, LO, time, 0.3) + cosine(0.2 * lo_peak, 2 * LO, time) + 0.02
    columns["ifol_p"] = standing + cosine(swing_p, LO, time, 0.3)
    columns["ifol_n"] = standing + cosine(swing_n, LO, time, 0.3 + np.pi)
    return columns


@pytest.mark.parametrize(
    ("change", "worst", "expected"),
    [
        (-0.6, ("q2", "q3", "q1"), (1.55, "vce_q2", 0.45, "vbe_q3", 0.4, "iq_q1")),
        (0.6, ("q3", "q1", "q2"), (1.55, "vce_q3", 0.45, "vbe_q1", 0.4, "iq_q2")),
        (-0.6, ("q1", None, "q3"), (1.55, "vce_q1", -0.82, "vbe_q1", 0.4, "iq_q3")),
    ],
)
def test_compress_change_and_device_extremes(tmp_path, change, worst, expected):
    rng = np.random.default_rng(31)
    write_record(tmp_path / "small.dat", mixer_columns(rng, 8.0))
    large = mixer_columns(rng, 8.0 + change, vrf_peak=0.25)
    large.update(device_columns(large["time"], *worst))
    write_record(tmp_path / "large.dat", with_lo_drive(large))

    values = figures(run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path))

    assert float(values["gain_small_db"]) == pytest.approx(8.0, abs=0.01)
    assert float(values["gain_large_db"]) == pytest.approx(8.0 + change, abs=0.01)
    assert float(values["gain_change_db"]) == pytest.approx(0.6, abs=0.01)
    vce, vce_at, vbe, vbe_at, quad, quad_at = expected
    assert float(values["vce_max_v"]) == pytest.approx(vce, abs=VCE_TOLERANCE)
    assert values["vce_max_at"] == vce_at
    assert float(values["vce_sampled_max_v"]) <= float(values["vce_max_v"])
    assert float(values["vbe_reverse_max_v"]) == pytest.approx(vbe)
    assert values["vbe_reverse_max_at"] == vbe_at
    assert float(values["quad_current_min_ma"]) == pytest.approx(quad)
    assert values["quad_current_min_at"] == quad_at


@pytest.mark.parametrize("prefix", ["vce_", "vbe_", "iq_", "igm_"])
def test_compress_needs_device_columns(tmp_path, prefix):
    rng = np.random.default_rng(32)
    columns = mixer_columns(rng, 8.0)
    write_record(tmp_path / "small.dat", columns)
    columns = with_lo_drive(dict(columns))
    columns.update(device_columns(columns["time"], "q1", "q2", "q3"))
    kept = {name: values for name, values in columns.items() if not name.startswith(prefix)}
    write_record(tmp_path / "large.dat", kept)

    result = run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path)

    message = "no column igm_q1 beside iq_q1" if prefix == "igm_" else f"no column starts with {prefix}"
    assert_fails(result, message)


@pytest.mark.parametrize("flat", ["iq_q1", "iq_q3"])
def test_compress_refuses_still_quad_current(tmp_path, flat):
    rng = np.random.default_rng(33)
    write_record(tmp_path / "small.dat", mixer_columns(rng, 8.0))
    large = with_lo_drive(mixer_columns(rng, 7.6, vrf_peak=0.25))
    large.update(device_columns(large["time"], "q1", "q2", None))

    # a stale probe: one value over the whole record
    large[flat] = np.full_like(large["time"], 0.836e-3)
    write_record(tmp_path / "large.dat", large)

    result = run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path)

    assert_fails(result, f"{flat} holds 0.000836")


# The share of a cosine I0 + A cos below I0 / 10 is acos(0.9 I0 / A) / pi.
@pytest.mark.parametrize(
    ("swing_p", "swing_n", "cut_pct", "cut_at"),
    [
        (2.5e-3, 1.5e-3, 100 * math.acos(0.72) / math.pi, "ifol_p"),
        (1.5e-3, 2.5e-3, 100 * math.acos(0.72) / math.pi, "ifol_n"),
        (1.2e-3, 1.5e-3, 0.0, "ifol_p"),
    ],
)
def test_compress_lo_drive_and_follower_cut(tmp_path, swing_p, swing_n, cut_pct, cut_at):
    rng = np.random.default_rng(34)
    write_record(tmp_path / "small.dat", mixer_columns(rng, 8.0))
    large = with_lo_drive(mixer_columns(rng, 7.8, vrf_peak=0.25), 0.23, swing_p, swing_n)
    large.update(device_columns(large["time"], "q1", "q2", "q3"))
    write_record(tmp_path / "large.dat", large)

    values = figures(run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path))

    assert float(values["lo_quad_base_v"]) == pytest.approx(0.23, rel=1e-3)
    assert float(values["follower_cut_pct"]) == pytest.approx(cut_pct, abs=0.2)
    if cut_pct > 0:
        assert values["follower_cut_at"] == cut_at


# margin = mean quad current over the largest Gm swing, less one
@pytest.mark.parametrize(
    ("swing_1", "swing_2", "margin", "margin_at"),
    [
        (1.25e-3, 1.0e-3, 20.0, "iq_q1"),
        (1.0e-3, 1.25e-3, 20.0, "iq_q2"),
        (1.0e-3, 3.0e-3, -50.0, "iq_q2"),
    ],
)
def test_compress_quad_margin_takes_worse_side(tmp_path, swing_1, swing_2, margin, margin_at):
    rng = np.random.default_rng(35)
    write_record(tmp_path / "small.dat", mixer_columns(rng, 8.0))
    large = with_lo_drive(mixer_columns(rng, 7.8, vrf_peak=0.25))
    large.update(device_columns(large["time"], "q1", "q2", "q3"))
    time = large["time"]
    for device, swing in (("q1", swing_1), ("q2", swing_2), ("q3", 0.5e-3)):
        large[f"iq_{device}"] = 1.5e-3 + cosine(0.3e-3, IF, time)
        large[f"igm_{device}"] = 2.0e-3 + cosine(swing, IF, time, 0.4)
    write_record(tmp_path / "large.dat", large)

    values = figures(run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path))

    assert float(values["quad_margin_pct"]) == pytest.approx(margin, abs=0.2)
    assert values["quad_margin_at"] == margin_at


@pytest.mark.parametrize(
    ("change", "message"),
    [
        ("stale", "ifol_n holds 0.002"),
        ("negative", "is not positive"),
        ("no_lob", "no column vlob"),
        ("truncated", "before the window ends"),
    ],
)
def test_compress_refuses_bad_lo_drive(tmp_path, change, message):
    rng = np.random.default_rng(36)
    write_record(tmp_path / "small.dat", mixer_columns(rng, 8.0))
    large = with_lo_drive(mixer_columns(rng, 7.8, vrf_peak=0.25))
    large.update(device_columns(large["time"], "q1", "q2", "q3"))
    if change == "stale":
        large["ifol_n"] = np.full_like(large["time"], 2e-3)
    elif change == "negative":
        large["ifol_p"] = -large["ifol_p"]
    elif change == "no_lob":
        del large["vlob"]
    elif change == "truncated":
        large = {name: values[large["time"] < 0.8 * STOP] for name, values in large.items()}
    write_record(tmp_path / "large.dat", large)

    result = run("compress", "--rf", RF, "--lo", LO, "--if", IF, *WINDOW, directory=tmp_path)

    assert_fails(result, message)


# DEVICE VOLTAGES AT -12 DBM

@pytest.mark.parametrize(("vce_worst", "vbe_worst"), [("q1", "q3"), ("q3", "q1")])
def test_vce_takes_worst_device_over_whole_record(tmp_path, vce_worst, vbe_worst):
    rng = np.random.default_rng(37)
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng)
    columns = {"time": time}
    columns.update({name: values for name, values in device_columns(time, vce_worst, vbe_worst, None).items()
                    if not name.startswith(("iq_", "igm_"))})
    write_record(tmp_path / "vce.dat", columns)

    values = figures(run("vce", "--lo", LO, "--stop", STOP, directory=tmp_path))

    assert float(values["vce_max_v"]) == pytest.approx(1.55, abs=VCE_TOLERANCE)
    assert values["vce_max_at"] == f"vce_{vce_worst}"
    assert float(values["vbe_reverse_max_v"]) == pytest.approx(0.45)
    assert values["vbe_reverse_max_at"] == f"vbe_{vbe_worst}"


# One device crests half a step after a sample and the other on a sample, so that the samples
# alone would rank the second higher.
@pytest.mark.parametrize(("hidden", "shown"), [("q1", "q3"), ("q3", "q1")])
def test_vce_ranks_devices_by_their_fitted_crest(tmp_path, hidden, shown):
    step = 1 / LO / 12
    time = step * np.arange(int(END / step) + 1)
    columns = {
        "time": time,
        f"vce_{hidden}": 1.0 + cosine(0.5, LO, time - step / 2),
        f"vce_{shown}": 1.0 + cosine(0.49, LO, time),
        "vbe_q1": np.full_like(time, 0.8),
    }
    write_record(tmp_path / "vce.dat", columns)

    values = figures(run("vce", "--lo", LO, "--stop", STOP, directory=tmp_path))

    assert float(values["vce_max_v"]) == pytest.approx(1.5, abs=1e-3 * 0.5)
    assert values["vce_max_at"] == f"vce_{hidden}"
    assert float(values["vce_sampled_max_v"]) == pytest.approx(1.49, abs=1e-6)
    assert float(values["vce_fit_residual_mv"]) < 0.01


@pytest.mark.parametrize(("change", "message"),
                         [("truncated", "truncated run"), ("no_vbe", "no column starts with vbe_"),
                          ("nan", "holds nan"),
                          ("coarse", "vce_q1: a step of 2.0869e-12 s gives 8.00 samples per LO period")])
def test_vce_refuses_bad_record(tmp_path, change, message):
    rng = np.random.default_rng(38)
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng)
    if change == "coarse":
        time = np.arange(int(END * LO * 8) + 1) / LO / 8
    columns = {"time": time}
    columns.update({name: values for name, values in device_columns(time, "q2", "q2", None).items()
                    if not name.startswith(("iq_", "igm_"))})
    if change == "truncated":
        columns = {name: values[time < 0.8 * STOP] for name, values in columns.items()}
    elif change == "no_vbe":
        columns = {name: values for name, values in columns.items() if not name.startswith("vbe_")}
    path = write_record(tmp_path / "vce.dat", columns)
    if change == "nan":
        lines = path.read_text().splitlines()
        fields = lines[20].split()
        fields[1] = "nan"
        lines[20] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")

    assert_fails(run("vce", "--lo", LO, "--stop", STOP, directory=tmp_path), message)


# SPREAD

def test_spread_in_either_order(tmp_path):
    rng = np.random.default_rng(41)
    write_record(tmp_path / "low.dat", mixer_columns(rng, 8.2, rf=57e9))
    write_record(tmp_path / "high.dat", mixer_columns(rng, 6.9, rf=64e9))
    low = "57e9:low.dat"
    high = "64e9:high.dat"

    for first, second in [(low, high), (high, low)]:
        result = run("spread", "--if", IF, *WINDOW, "--case", first, "--case", second,
                     directory=tmp_path)
        values = figures(result)
        assert float(values["gain_57ghz_db"]) == pytest.approx(8.2, abs=0.01)
        assert float(values["gain_64ghz_db"]) == pytest.approx(6.9, abs=0.01)
        assert float(values["spread_db"]) == pytest.approx(1.3, abs=0.01)


def test_spread_needs_two_cases(tmp_path):
    write_record(tmp_path / "low.dat", mixer_columns(np.random.default_rng(42), 8.2, rf=57e9))

    result = run("spread", "--if", IF, *WINDOW, "--case", "57e9:low.dat", directory=tmp_path)

    assert_fails(result, "at least two")


# ISOLATION

@pytest.mark.parametrize("offset", [0.004, -0.0017])
def test_iso_known_ratio_and_offset(tmp_path, offset):
    rng = np.random.default_rng(51)
    time = uneven_time(END, 1 / LO / SAMPLES_PER_PERIOD, rng)
    vlo = cosine(0.6, LO, time, 0.3) + 0.05
    vif = cosine(0.6 * 10 ** (-35 / 20), LO, time, 1.0) + cosine(0.025, IF, time) + offset

    # a large offset outside the window must not count
    vif[time < START - 0.1e-9] += 0.3
    write_record(tmp_path / "iso.dat", {"time": time, "vlo": vlo, "vif": vif})

    values = figures(run("iso", "--lo", LO, *WINDOW, directory=tmp_path))

    assert float(values["isolation_db"]) == pytest.approx(35.0, abs=0.01)
    assert float(values["lo_peak_v"]) == pytest.approx(0.6, rel=1e-3)
    assert float(values["if_offset_mv"]) == pytest.approx(1e3 * offset, abs=1e-3)


# BIAS

def write_bias(path, side_p, side_n, fraction=0.2, parallel=4, series=2, tail=0.2):
    rng = np.random.default_rng(61)
    time = uneven_time(END, 5e-12, rng)
    vtail = tail + cosine(0.01, IF, time)
    vbleed_p = side_p * fraction / 2 * series * parallel * vtail
    vbleed_n = side_n * fraction / 2 * series * parallel * vtail
    write_record(path, {"time": time, "vtail": vtail, "vbleed_p": vbleed_p, "vbleed_n": vbleed_n})


BIAS = ["bias", "--fraction", 0.2, "--tail-parallel", 4, "--bleed-series", 2, *WINDOW]


@pytest.mark.parametrize(
    ("side_p", "side_n", "error"),
    [(1.05, 0.92, 8.0), (0.92, 1.05, 8.0), (0.7, 0.7, 30.0), (1.03, 1.03, 3.0)],
)
def test_bias_error_takes_worse_side(tmp_path, side_p, side_n, error):
    write_bias(tmp_path / "bias.dat", side_p, side_n)

    values = figures(run(*BIAS, directory=tmp_path))

    assert float(values["bleed_fraction_p"]) == pytest.approx(0.1 * side_p, rel=1e-6)
    assert float(values["bleed_fraction_n"]) == pytest.approx(0.1 * side_n, rel=1e-6)
    assert float(values["bleed_error_pct"]) == pytest.approx(error, abs=1e-4)


def test_bias_refuses_negative_tail(tmp_path):
    write_bias(tmp_path / "bias.dat", 1.0, 1.0, tail=-0.2)

    assert_fails(run(*BIAS, directory=tmp_path), "not positive")


# STABILITY

STEP_AT = 3e-9
STABILITY = ["stability", "--step-at", STEP_AT, "--start", 2e-9, "--final", 10e-9, "--stop", 15e-9]


def second_order(time, level, step, damping, frequency=0.9e9, step_at=STEP_AT):
    omega = 2 * np.pi * frequency
    elapsed = np.clip(time - step_at, 0, None)
    if damping < 1:
        damped = omega * math.sqrt(1 - damping**2)
        shape = 1 - np.exp(-damping * omega * elapsed) / math.sqrt(1 - damping**2) * np.sin(
            damped * elapsed + math.acos(damping)
        )
    else:
        root = math.sqrt(damping**2 - 1)
        fast, slow = omega * (damping + root), omega * (damping - root)
        shape = 1 - (fast * np.exp(-slow * elapsed) - slow * np.exp(-fast * elapsed)) / (fast - slow)
    return level + step * level * shape


def write_step(path, level, step, damping, end=15e-9):
    rng = np.random.default_rng(81)
    time = uneven_time(end, 1e-12, rng)
    write_record(path, {"time": time, "vtail": second_order(time, level, step, damping)})


@pytest.mark.parametrize("step", [0.05, -0.05])
@pytest.mark.parametrize("damping", [0.2, 0.5])
def test_stability_second_order_overshoot(tmp_path, step, damping):
    write_step(tmp_path / "stability.dat", 0.148, step, damping)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping**2))

    values = figures(run(*STABILITY, "--step", step, directory=tmp_path))

    assert float(values["overshoot_pct"]) == pytest.approx(expected, abs=0.3)
    assert float(values["tail_step_pct"]) == pytest.approx(100 * step, rel=1e-3)


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_stability_overdamped_is_zero(tmp_path, step):
    write_step(tmp_path / "stability.dat", 0.148, step, 2.0)

    values = figures(run(*STABILITY, "--step", step, directory=tmp_path))

    assert float(values["overshoot_pct"]) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize(
    ("step", "given", "damping", "end", "message"),
    [
        (0.05, 0.05, 0.2, 12e-9, "truncated"),
        (0.0, 0.05, 0.2, 15e-9, "does not follow the step"),
        (0.05, -0.05, 0.2, 15e-9, "does not follow the step"),
        (0.05, 0.05, 0.02, 15e-9, "still moves"),
    ],
)
def test_stability_refuses_bad_record(tmp_path, step, given, damping, end, message):
    write_step(tmp_path / "stability.dat", 0.148, step, damping, end=end)

    assert_fails(run(*STABILITY, "--step", given, directory=tmp_path), message)


def test_stability_refuses_missing_record(tmp_path):
    assert_fails(run(*STABILITY, "--step", 0.05, directory=tmp_path), "cannot read")


# START-UP

STARTUP_STOP = 6e-9
STARTUP = ["startup", "--lo", LO, "--stop", STARTUP_STOP]
STARTUP_TOLERANCE = 1e-4  # the fit over a bump 0.4 ns wide reads 0.05 mV high


# Each VCE follows the supply to 0.9 V with an LO swing of 0.1 V, and a smooth bump centred on
# the LO crest nearest its given time lifts that crest to the given peak.
def write_startup(path, peaks, end=STARTUP_STOP, supply_start=0.0):
    rng = np.random.default_rng(91)
    time = uneven_time(end, 1 / LO / 21, rng)
    columns = {"time": time, "vsupply": np.interp(time, [0, 1e-9], [supply_start, 2.5])}
    for name, (peak, at) in peaks.items():
        crest = round(at * LO) / LO
        bump = (peak - 1.0) * np.exp(-(((time - crest) / 0.4e-9) ** 2))
        columns[f"vce_{name}"] = 0.9 * columns["vsupply"] / 2.5 + cosine(0.1, LO, time) + bump
        columns[f"vbe_{name}"] = np.full_like(time, 0.8)
    write_record(path, columns)
    return time.size


@pytest.mark.parametrize(
    ("peaks", "worst", "at"),
    [
        ({"core_qg1": (2.39, 2.5e-9), "lo_qt1": (1.68, 4.5e-9)}, "vce_core_qg1", 2.5e-9),
        ({"core_qg1": (1.68, 2.5e-9), "lo_qt1": (2.39, 4.5e-9)}, "vce_lo_qt1", 4.5e-9),
    ],
)
def test_startup_takes_worst_device(tmp_path, peaks, worst, at):
    count = write_startup(tmp_path / "startup.dat", peaks)

    values = figures(run(*STARTUP, directory=tmp_path))

    assert float(values["vce_max_v"]) == pytest.approx(2.39, abs=STARTUP_TOLERANCE)
    assert float(values["time_points"]) == count
    assert values["vce_max_at"] == worst
    assert float(values["vce_max_time_ns"]) == pytest.approx(1e9 * round(at * LO) / LO, abs=1e-3)
    assert float(values["vce_sampled_max_v"]) <= float(values["vce_max_v"])
    assert 0 < float(values["vce_fit_residual_mv"]) < 1


@pytest.mark.parametrize(
    ("end", "supply_start", "message"),
    [(4.5e-9, 0.0, "truncated"), (STARTUP_STOP, 2.5, "not up from zero")],
)
def test_startup_refuses_bad_record(tmp_path, end, supply_start, message):
    peaks = {"core_qg1": (1.9, 2.5e-9)}
    write_startup(tmp_path / "startup.dat", peaks, end=end, supply_start=supply_start)

    assert_fails(run(*STARTUP, directory=tmp_path), message)


def test_startup_needs_device_columns(tmp_path):
    write_startup(tmp_path / "startup.dat", {})

    assert_fails(run(*STARTUP, directory=tmp_path), "no column starts with vce_")


def test_startup_needs_the_lo(tmp_path):
    write_startup(tmp_path / "startup.dat", {"core_qg1": (1.9, 2.5e-9)})

    result = run("startup", "--stop", STARTUP_STOP, directory=tmp_path)

    assert result.returncode != 0
    assert "--lo" in result.stderr


# RECORDS KEPT COMPRESSED

def many_devices(count, peak_at=2.5e-9):
    return {f"core_q{index}": (1.2 + 0.01 * index, peak_at) for index in range(count)}


def test_large_record_is_kept_compressed_and_measures_again(tmp_path):
    write_startup(tmp_path / "startup.dat", many_devices(20))
    assert (tmp_path / "startup.dat").stat().st_size > 1_000_000

    first = figures(run(*STARTUP, directory=tmp_path))

    assert not (tmp_path / "startup.dat").exists()
    assert (tmp_path / "startup.dat.gz").is_file()
    assert not list(tmp_path.glob("*.part"))
    again = figures(run(*STARTUP, directory=tmp_path))
    assert again == first
    assert first["vce_max_at"] == "vce_core_q19"


def test_small_record_stays_plain(tmp_path):
    write_startup(tmp_path / "startup.dat", many_devices(2))

    figures(run(*STARTUP, directory=tmp_path))

    assert (tmp_path / "startup.dat").is_file()
    assert not (tmp_path / "startup.dat.gz").exists()


def test_failed_measure_leaves_large_record_plain(tmp_path):
    write_startup(tmp_path / "startup.dat", many_devices(20), end=4.5e-9)
    assert (tmp_path / "startup.dat").stat().st_size > 1_000_000

    assert_fails(run(*STARTUP, directory=tmp_path), "truncated")

    assert (tmp_path / "startup.dat").is_file()
    assert not (tmp_path / "startup.dat.gz").exists()


def test_truncated_compressed_record_fails(tmp_path):
    write_startup(tmp_path / "startup.dat", many_devices(20))
    figures(run(*STARTUP, directory=tmp_path))
    packed = tmp_path / "startup.dat.gz"
    packed.write_bytes(packed.read_bytes()[: packed.stat().st_size // 2])

    assert_fails(run(*STARTUP, directory=tmp_path), "cannot read")


# START-UP, REFERENCE ABSENT

NOREF_LO = 1e9
NOREF_STOP = 90e-9
NOREF = ["startup_noref", "--lo", NOREF_LO, "--stop", NOREF_STOP, "--hold", 1]


def noref_devices(**changes):
    # name: (operating point, settled level, time constant, LO amplitude)
    devices = {"core_qq1": (1.0, 1.2, 3e-9, 0.1), "lo_qp1": (1.1, 1.1, 1e-9, 0.05)}
    devices.update(changes)
    return devices


def write_noref(path, devices, end=NOREF_STOP, supply=(2.8, 2.8), hold_drift=0.0, hold_offset=0.0,
                hold_devices=None, drift=None):
    rng = np.random.default_rng(93)
    time = uneven_time(end, 1 / NOREF_LO / 40, rng)
    hold_time = np.concatenate(([0.0], np.geomspace(1e-12, 1.0, 60)))

    record = {"time": time, "vsupply": np.interp(time, [0, end], supply)}
    hold = {"time": hold_time, "vsupply": np.full_like(hold_time, 2.8)}
    for name, (start, level, constant, amplitude) in devices.items():
        settling = level + (start - level) * np.exp(-time / constant)
        wave = amplitude * np.sin(2 * np.pi * NOREF_LO * time)
        record[f"vce_{name}"] = settling + wave + (drift(time) if drift else 0.0)
    for name in hold_devices or devices:
        start = devices[name][0] if name in devices else 0.9
        hold[f"vce_{name}"] = start + hold_offset + hold_drift * hold_time

    write_record(path / "startup_noref.dat", record)
    write_record(path / "startup_noref_hold.dat", hold)
    return time.size


@pytest.mark.parametrize(
    ("devices", "worst", "peak"),
    [
        (noref_devices(), "vce_core_qq1", 1.3),
        (noref_devices(core_qq1=(1.0, 1.02, 3e-9, 0.1)), "vce_lo_qp1", 1.15),
    ],
)
def test_startup_noref_takes_worst_device(tmp_path, devices, worst, peak):
    count = write_noref(tmp_path, devices)

    values = figures(run(*NOREF, directory=tmp_path))

    assert values["vce_max_at"] == worst
    assert float(values["vce_max_v"]) == pytest.approx(peak, abs=1e-3)
    assert float(values["vce_sampled_max_v"]) <= float(values["vce_max_v"])
    assert float(values["vce_settled_max_v"]) == pytest.approx(peak, abs=1e-3)
    assert float(values["time_points"]) == count
    assert float(values["hold_points"]) == 61


def test_startup_noref_peak_of_the_onset_counts(tmp_path):
    devices = noref_devices(lo_qp1=(1.5, 1.1, 1e-9, 0.05))
    write_noref(tmp_path, devices)

    values = figures(run(*NOREF, directory=tmp_path))

    assert values["vce_max_at"] == "vce_lo_qp1"
    assert float(values["vce_max_v"]) == pytest.approx(1.5, abs=2e-3)
    assert float(values["vce_max_time_ns"]) < 0.1
    assert float(values["vce_settled_max_v"]) == pytest.approx(1.3, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize(
    ("constant", "amplitude", "settled"),
    [
        (15e-9, 0.03, True),  # moves 0.47 mV over the last third, 0.14 of the middle third's move
        (60e-9, 0.0034, False),  # moves 0.47 mV over the last third, 0.6 of the middle third's move
        (15e-9, 0.2, False),  # moves 3.2 mV over the last third
        (1e-6, 0.05, False),  # still ramps, by 1.5 mV over each third
    ],
)
def test_startup_noref_settling_rule(tmp_path, sign, constant, amplitude, settled):
    devices = noref_devices(lo_qp1=(1.1 - sign * amplitude, 1.1, constant, 0.05))
    write_noref(tmp_path, devices)

    result = run(*NOREF, directory=tmp_path)

    if settled:
        assert float(figures(result)["settle_move_mv"]) == pytest.approx(0.47, abs=0.02)
    else:
        assert_fails(result, "1 devices have not settled; vce_lo_qp1")


@pytest.mark.parametrize(
    ("changes", "message"),
    [
        ({"end": 60e-9}, "truncated"),
        ({"supply": (2.8, 2.6)}, "not steady"),
        ({"hold_drift": 2e-3}, "while the operating point is held"),
        ({"hold_offset": 2e-3}, "do not start from one operating point"),
        ({"hold_devices": ["core_qq1", "lo_qp1", "if_qf1"]}, "hold different devices: vce_if_qf1"),
        ({"drift": lambda time: 5e-3 * np.sin(2 * np.pi * 50e6 * time)}, "2 devices have not settled"),
    ],
)
def test_startup_noref_refuses_bad_record(tmp_path, changes, message):
    write_noref(tmp_path, noref_devices(), **changes)

    assert_fails(run(*NOREF, directory=tmp_path), message)


def test_startup_noref_needs_enough_periods(tmp_path):
    write_noref(tmp_path, noref_devices(), end=20e-9)

    assert_fails(run(*NOREF[:4], 20e-9, "--hold", 1, directory=tmp_path), "fewer than 30")


@pytest.mark.parametrize(("name", "message"), [("startup_noref.dat", "cannot read '3.12500000e-O1'"),
                                               ("startup_noref_hold.dat", "cannot read '3.12500000e-O1'")])
def test_startup_noref_refuses_garbled_or_missing_record(tmp_path, name, message):
    write_noref(tmp_path, noref_devices())
    (tmp_path / name).write_text((CASES / "garbled.dat").read_text())

    assert_fails(run(*NOREF, directory=tmp_path), message)

    (tmp_path / name).unlink()
    assert_fails(run(*NOREF, directory=tmp_path), "cannot read")


def test_running_integral_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = 2 * time + 1

    integral = running_integral(time, values, np.array([0.0, 0.5, 2.0, 4.0]))

    assert integral == pytest.approx([0.0, 0.75, 6.0, 20.0])


# FAILURES

CASE_TONES = ["conv", "--rf", 2, "--if", 1, "--file"]
CASE_WINDOW = ["--start", 0, "--stop", 1]


def test_good_case_passes():
    values = figures(run(*CASE_TONES, "good.dat", *CASE_WINDOW, directory=CASES))

    assert float(values["gain_db"]) == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert float(values["vrf_peak_v"]) == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("absent.dat", "cannot read"),
        ("no_vrf.dat", "no column vrf"),
        ("garbled.dat", "line 12: cannot read '3.12500000e-O1'"),
        ("short_line.dat", "line 16 has 2 fields, expected 3"),
        ("nan.dat", "line 22 holds nan"),
        ("repeated_time.dat", "not strictly increasing"),
    ],
)
def test_bad_case_fails(name, message):
    assert_fails(run(*CASE_TONES, name, *CASE_WINDOW, directory=CASES), message)


@pytest.mark.parametrize(
    ("arguments", "message"),
    [
        (["--rf", 2, "--if", 1, "--start", 0, "--stop", 0.99], "not a whole number"),
        (["--rf", 2, "--if", 1, "--start", -1, "--stop", 1], "starts at"),
        (["--rf", 6, "--if", 1, "--start", 0, "--stop", 1], "samples per period"),
    ],
)
def test_bad_window_on_good_case_fails(arguments, message):
    result = run("conv", "--file", "good.dat", *arguments, directory=CASES)

    assert_fails(result, message)


@pytest.mark.parametrize(
    ("cut", "stop", "message"),
    [
        (10e-9, STOP, "truncated"),
        (None, STOP + 5e-12, "not a whole number"),
    ],
)
def test_bad_synthetic_record_fails(tmp_path, cut, stop, message):
    columns = mixer_columns(np.random.default_rng(71), 8.0)
    if cut is not None:
        kept = columns["time"] <= cut
        columns = {name: values[kept] for name, values in columns.items()}
    write_record(tmp_path / "conv.dat", columns)

    result = run("conv", "--rf", RF, "--if", IF, "--start", START, "--stop", stop,
                 directory=tmp_path)

    assert_fails(result, message)


# QUADRATURE PAIR

IQ_TONES = ["--rf", RF, "--lo", LO, "--if", IF]
IQ_LO_START = 1e-9
IQ_LO_STOP = IQ_LO_START + 60 / LO
IQ_LO_WINDOW = ["--start", IQ_LO_START, "--stop", IQ_LO_STOP]
IQ_LO_SAMPLES_PER_PERIOD = 200
IQ_RF_PEAK = 0.01
IQ_GAIN_DB = 8.0
IQ_IF_PEAK = IQ_RF_PEAK * 10 ** (IQ_GAIN_DB / 20)
IQ_LO_PEAK = 0.3
IF_LO_LEAK = 0.002

# I phase less Q phase in degrees, and I over Q in dB. The four pairs take each sign of the
# lead, the imbalance and the departure, with departures of 3 and 2 degrees.
IQ_PAIRS = [(93.0, 0.5), (-93.0, -0.5), (88.0, -0.2), (-88.0, 0.2)]


def quadrature_pair(peak, frequency, time, difference, imbalance_db, phase):
    ratio = 10 ** (imbalance_db / 40)
    return (
        cosine(peak * ratio, frequency, time, phase + math.radians(difference)),
        cosine(peak / ratio, frequency, time, phase),
    )


def limiter_columns(time):
    return {
        "vlqi": cosine(0.35, LO, time, 0.2) + cosine(0.05, 3 * LO, time),
        "vlqq": cosine(0.3, LO, time, 0.2 - np.pi / 2) + cosine(0.05, 3 * LO, time),
    }


LIMITER_TONES = {LO: 0.3, 3 * LO: 0.05}


def iq_conv_columns(rng, difference, imbalance_db):
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng)

    # A Q phase of 2.5 rad puts I past 180 degrees, so an unwrapped difference would be wrong.
    vifi, vifq = quadrature_pair(IQ_IF_PEAK, IF, time, difference, imbalance_db, 2.5)
    harmonic = 0.05 * IQ_IF_PEAK
    columns = {
        "time": time,
        "vifi": vifi + cosine(harmonic, 2 * IF, time, 0.4) + cosine(IF_LO_LEAK, LO, time) + 0.5,
        "vifq": vifq + cosine(harmonic, 2 * IF, time, 1.3) + cosine(IF_LO_LEAK, LO, time, 1.0) + 0.5,
        "vrf": cosine(IQ_RF_PEAK, RF, time, 0.7) + 0.2 * IQ_RF_PEAK,
    }
    columns.update(limiter_columns(time))
    return columns


def iq_lo_columns(rng, difference, imbalance_db):
    time = uneven_time(2.2e-9, 1 / LO / IQ_LO_SAMPLES_PER_PERIOD, rng)
    vlobi, vlobq = quadrature_pair(IQ_LO_PEAK, LO, time, difference, imbalance_db, 1.9)
    columns = {
        "time": time,
        "vlobi": vlobi + cosine(0.1 * IQ_LO_PEAK, 3 * LO, time, 0.5) + 0.01,
        "vlobq": vlobq + cosine(0.1 * IQ_LO_PEAK, 3 * LO, time, 2.1) + 0.01,
    }
    columns.update(limiter_columns(time))
    return columns


# The two records share one time grid and differ by scale alone, so the error of the sum is the
# same share of each tone in both and drops out of the change.
def iq_compress_records(rng, change_i, change_q):
    time = uneven_time(END, 1 / RF / SAMPLES_PER_PERIOD, rng)
    harmonic = cosine(0.05 * IQ_IF_PEAK, 2 * IF, time)
    small = {
        "time": time,
        "vifi": cosine(IQ_IF_PEAK, IF, time, 2.5) + harmonic + 0.5,
        "vifq": cosine(IQ_IF_PEAK, IF, time, 0.9) + harmonic + 0.5,
        "vrf": cosine(IQ_RF_PEAK, RF, time, 0.7) + 0.2 * IQ_RF_PEAK,
    }
    scale = 25.0
    large = {
        "time": time,
        "vifi": scale * 10 ** (-change_i / 20) * small["vifi"],
        "vifq": scale * 10 ** (-change_q / 20) * small["vifq"],
        "vrf": scale * small["vrf"],
    }
    large.update({name: values for name, values in device_columns(time, "q2", "q3", None).items()
                  if name.startswith(("vce_", "vbe_"))})
    return {"small.dat": small, "large.dat": large}


def write_records(directory, records):
    for name, columns in records.items():
        write_record(directory / name, columns)


# TOLERANCES FROM THE SAMPLING

# The trapezoidal rule errs by at most h^3 / 12 max|f''| over a step h. For f = v exp(-j w t), a
# tone of v with peak a at w_k adds at most a (w_k^2 + w^2) to |f''|, so the phasor, 2 / T times
# the integral, errs by at most h^2 / 6 times the sum of a (w_k^2 + w^2), h being the largest
# step. The interpolated window edges add a part in h / T of that, which is left out.
def tone_error(time, frequency, tones):
    step = np.max(np.diff(time))
    curvature = sum(peak * (2 * np.pi) ** 2 * (other**2 + frequency**2) for other, peak in tones.items())
    return step**2 * curvature / 6 / tones[frequency]


def decibel_tolerance(first, second):
    return 20 * math.log10(max((1 + first) / (1 - second), (1 + second) / (1 - first)))


def phase_tolerance(first, second):
    return math.degrees(math.asin(first) + math.asin(second))


def assert_quadrature(values, difference, imbalance_db, error):
    phase = phase_tolerance(error, error)
    amplitude = decibel_tolerance(error, error)
    departure = abs(difference) - 90

    assert float(values["phase_difference_deg"]) == pytest.approx(difference, abs=phase)
    assert float(values["phase_departure_deg"]) == pytest.approx(departure, abs=phase)
    assert float(values["phase_error_deg"]) == pytest.approx(abs(departure), abs=phase)
    assert float(values["iq_lead"]) == math.copysign(1, difference)
    assert float(values["amplitude_imbalance_db"]) == pytest.approx(imbalance_db, abs=amplitude)
    assert float(values["amplitude_error_db"]) == pytest.approx(abs(imbalance_db), abs=amplitude)

    # The rejection falls as either error grows, so its extremes lie at the corners.
    corners = [
        image_rejection(10 ** ((imbalance_db + a) / 20), departure + p, "corner")
        for a in (-amplitude, amplitude) for p in (-phase, phase)
    ]
    assert min(corners) <= float(values["image_rejection_db"]) <= max(corners)


# The largest share that the sum errs by for I and Q, taken at the smaller of the two.
def pair_error(time, frequency, tones, imbalance_db):
    smaller = {other: peak * 10 ** (-abs(imbalance_db) / 40) if other == frequency else peak
               for other, peak in tones.items()}
    return tone_error(time, frequency, smaller)


IF_TONES = {IF: IQ_IF_PEAK, 2 * IF: 0.05 * IQ_IF_PEAK, LO: IF_LO_LEAK, 0: 0.5}


@pytest.mark.parametrize(
    ("departure", "imbalance_db", "rejection_db"),
    [
        # A = 1.05925, 2 A cos 3 = 2.11561, A^2 = 1.12202: 4.23763 / 0.00641 = 661
        (3.0, 0.5, 28.20),
        (-3.0, -0.5, 28.20),
        # A = 1.02329, 2 A cos 2 = 2.04534, A^2 = 1.04713: 4.09247 / 0.00179 = 2286
        (2.0, 0.2, 33.59),
        # in phase: ((A + 1) / (A - 1))^2 = (2.12202 / 0.12202)^2 = 302
        (0.0, 1.0, 24.81),
    ],
)
def test_image_rejection_hand_worked(departure, imbalance_db, rejection_db):
    ratio = 10 ** (imbalance_db / 20)

    assert image_rejection(ratio, departure, "pair") == pytest.approx(rejection_db, abs=0.01)


def test_image_rejection_refuses_exact_match():
    with pytest.raises(MeasureError, match="unbounded"):
        image_rejection(1.0, 0.0, "pair")


@pytest.mark.parametrize(("difference", "imbalance_db"), IQ_PAIRS)
def test_iq_conv_known_pair(tmp_path, difference, imbalance_db):
    columns = iq_conv_columns(np.random.default_rng(101), difference, imbalance_db)
    write_record(tmp_path / "iq_conv.dat", columns)

    values = figures(run("iq_conv", *IQ_TONES, *WINDOW, directory=tmp_path))

    time = columns["time"]
    if_error = pair_error(time, IF, IF_TONES, imbalance_db)
    rf_error = tone_error(time, RF, {RF: IQ_RF_PEAK, 0: 0.2 * IQ_RF_PEAK})
    gain = decibel_tolerance(if_error, rf_error)
    gain_i = float(values["gain_i_db"])
    gain_q = float(values["gain_q_db"])
    assert gain_i == pytest.approx(IQ_GAIN_DB + imbalance_db / 2, abs=gain)
    assert gain_q == pytest.approx(IQ_GAIN_DB - imbalance_db / 2, abs=gain)
    assert float(values["gain_min_db"]) == min(gain_i, gain_q)
    assert_quadrature(values, difference, imbalance_db, if_error)
    limiter_error = tone_error(time, LO, LIMITER_TONES)
    assert float(values["limiter_input_min_v"]) == pytest.approx(0.3, rel=limiter_error)


# LO FREQUENCY FROM THE RECORD

def test_iq_lo_reads_its_frequency_from_the_record(tmp_path):
    columns = iq_lo_columns(np.random.default_rng(102), 93.0, 0.5)
    given = figures(write_and_run(tmp_path / "given", columns, "iq_lo.dat",
                                  ["iq_lo", "--lo", LO, *IQ_LO_WINDOW]))

    columns["flo"] = np.full_like(columns["time"], LO)
    recorded = figures(write_and_run(tmp_path / "recorded", columns, "iq_lo.dat",
                                     ["iq_lo", "--lo-column", "flo", "--start", IQ_LO_START,
                                      "--periods", 60]))

    assert recorded == given


def test_iq_conv_takes_the_rf_one_if_above_the_recorded_lo(tmp_path):
    columns = iq_conv_columns(np.random.default_rng(101), -88.0, 0.2)
    given = figures(write_and_run(tmp_path / "given", columns, "iq_conv.dat",
                                  ["iq_conv", *IQ_TONES, *WINDOW]))

    columns["flo"] = np.full_like(columns["time"], LO)
    recorded = figures(write_and_run(tmp_path / "recorded", columns, "iq_conv.dat",
                                     ["iq_conv", "--lo-column", "flo", "--if", IF, *WINDOW]))

    assert recorded == given


@pytest.mark.parametrize(
    ("frequency", "message"),
    [(None, "no column flo"), ("moving", "not one value"), (0.0, "LO frequency in flo is 0")],
)
def test_iq_lo_refuses_a_bad_recorded_frequency(tmp_path, frequency, message):
    columns = iq_lo_columns(np.random.default_rng(102), 93.0, 0.5)
    if frequency == "moving":
        columns["flo"] = np.linspace(LO, 1.01 * LO, columns["time"].size)
    elif frequency is not None:
        columns["flo"] = np.full_like(columns["time"], frequency)

    result = write_and_run(tmp_path / "run", columns, "iq_lo.dat",
                           ["iq_lo", "--lo-column", "flo", "--start", IQ_LO_START, "--periods", 60])

    assert_fails(result, message)


def write_and_run(directory, columns, name, arguments):
    directory.mkdir()
    write_record(directory / name, columns)
    return run(*arguments, directory=directory)


@pytest.mark.parametrize(("difference", "imbalance_db"), IQ_PAIRS)
def test_iq_lo_known_pair(tmp_path, difference, imbalance_db):
    columns = iq_lo_columns(np.random.default_rng(102), difference, imbalance_db)
    write_record(tmp_path / "iq_lo.dat", columns)

    values = figures(run("iq_lo", "--lo", LO, *IQ_LO_WINDOW, directory=tmp_path))

    time = columns["time"]
    tones = {LO: IQ_LO_PEAK, 3 * LO: 0.1 * IQ_LO_PEAK, 0: 0.01}
    assert_quadrature(values, difference, imbalance_db, pair_error(time, LO, tones, imbalance_db))
    limiter_error = tone_error(time, LO, LIMITER_TONES)
    assert float(values["limiter_input_min_v"]) == pytest.approx(0.3, rel=limiter_error)


@pytest.mark.parametrize(
    ("command", "builder", "column"),
    [
        (["iq_conv", *IQ_TONES, *WINDOW], iq_conv_columns, "vifq"),
        (["iq_lo", "--lo", LO, *IQ_LO_WINDOW], iq_lo_columns, "vlobq"),
    ],
)
@pytest.mark.parametrize(("difference", "imbalance_db"), IQ_PAIRS[:3:2])
def test_iq_negated_q_turns_departure(tmp_path, command, builder, column, difference, imbalance_db):
    columns = builder(np.random.default_rng(103), difference, imbalance_db)
    write_record(tmp_path / f"{command[0]}.dat", columns)
    plain = figures(run(*command, directory=tmp_path))
    columns[column] = -columns[column]
    write_record(tmp_path / f"{command[0]}.dat", columns)

    negated = figures(run(*command, directory=tmp_path))

    departure = float(plain["phase_departure_deg"])
    assert abs(departure) > 1
    assert float(negated["phase_departure_deg"]) == pytest.approx(-departure, abs=1e-9)
    assert float(negated["iq_lead"]) == -float(plain["iq_lead"])
    assert float(negated["phase_error_deg"]) == pytest.approx(float(plain["phase_error_deg"]), abs=1e-9)
    assert float(negated["image_rejection_db"]) == pytest.approx(float(plain["image_rejection_db"]), abs=1e-9)


# The change is exact but for the rounding of each sample to nine digits, which moves each of
# the four tones by less than 3e-7 of its peak and the change by less than 4e-6 dB.
@pytest.mark.parametrize(("change_i", "change_q"), [(0.7, 0.3), (0.2, 0.9)])
def test_iq_compress_known_changes(tmp_path, change_i, change_q):
    write_records(tmp_path, iq_compress_records(np.random.default_rng(104), change_i, change_q))

    values = figures(run("iq_compress", *IQ_TONES, *WINDOW, directory=tmp_path))

    assert float(values["gain_change_i_db"]) == pytest.approx(change_i, abs=1e-5)
    assert float(values["gain_change_q_db"]) == pytest.approx(change_q, abs=1e-5)
    assert float(values["gain_change_db"]) == pytest.approx(max(change_i, change_q), abs=1e-5)
    assert float(values["vce_max_v"]) == pytest.approx(1.55, abs=VCE_TOLERANCE)
    assert values["vce_max_at"] == "vce_q2"
    assert float(values["vbe_reverse_max_v"]) == pytest.approx(0.45)
    assert values["vbe_reverse_max_at"] == "vbe_q3"


# FAILURES OF THE QUADRATURE PAIR

IQ_COMMANDS = {
    "iq_conv": ["iq_conv", *IQ_TONES, *WINDOW],
    "iq_lo": ["iq_lo", "--lo", LO, *IQ_LO_WINDOW],
    "iq_compress": ["iq_compress", *IQ_TONES, *WINDOW],
}


def iq_records(command):
    rng = np.random.default_rng(105)
    if command == "iq_conv":
        return {"iq_conv.dat": iq_conv_columns(rng, 93.0, 0.5)}
    if command == "iq_lo":
        return {"iq_lo.dat": iq_lo_columns(rng, 93.0, 0.5)}
    return iq_compress_records(rng, 0.7, 0.3)


def garble(path):
    lines = path.read_text().splitlines()
    line = len(lines) // 2
    fields = lines[line].split()
    fields[0] = fields[0].replace("e-0", "e-O")
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return line + 1, fields[0]


IQ_FILES = [("iq_conv", "iq_conv.dat"), ("iq_lo", "iq_lo.dat"),
            ("iq_compress", "small.dat"), ("iq_compress", "large.dat")]


@pytest.mark.parametrize(("command", "name"), IQ_FILES)
def test_iq_refuses_truncated_record(tmp_path, command, name):
    records = iq_records(command)
    columns = records[name]
    stop = IQ_COMMANDS[command][IQ_COMMANDS[command].index("--stop") + 1]
    kept = columns["time"] < 0.9 * stop
    records[name] = {column: values[kept] for column, values in columns.items()}
    write_records(tmp_path, records)

    result = run(*IQ_COMMANDS[command], directory=tmp_path)

    assert_fails(result, str(tmp_path / name))
    assert_fails(result, "truncated run")


@pytest.mark.parametrize(("command", "name"), IQ_FILES)
def test_iq_refuses_garbled_line(tmp_path, command, name):
    write_records(tmp_path, iq_records(command))
    line, text = garble(tmp_path / name)

    result = run(*IQ_COMMANDS[command], directory=tmp_path)

    assert_fails(result, f"{tmp_path / name}: line {line}: cannot read {text!r}")


@pytest.mark.parametrize(("command", "name"), IQ_FILES)
def test_iq_refuses_missing_record(tmp_path, command, name):
    write_records(tmp_path, iq_records(command))
    (tmp_path / name).unlink()

    assert_fails(run(*IQ_COMMANDS[command], directory=tmp_path), f"cannot read {tmp_path / name}")


@pytest.mark.parametrize(
    ("command", "name", "change", "message"),
    [
        ("iq_conv", "iq_conv.dat", "no_vlqq", "no column vlqq"),
        ("iq_conv", "iq_conv.dat", "silent_vifq", "conversion gain of vifq: a tone amplitude is zero"),
        ("iq_conv", "iq_conv.dat", "silent_vlqq", "vlqq holds no tone at the LO"),
        ("iq_conv", "iq_conv.dat", "nan", "holds nan"),
        ("iq_conv", "iq_conv.dat", "coarse", "vrf at 6e+10 Hz: a step of"),
        ("iq_lo", "iq_lo.dat", "no_vlobi", "no column vlobi"),
        ("iq_lo", "iq_lo.dat", "silent_vlobq", "vlobi against vlobq at 5.99e+10 Hz: a tone amplitude is zero"),
        ("iq_lo", "iq_lo.dat", "same_phase", "0 degrees apart, so neither leads"),
        ("iq_compress", "large.dat", "no_vce", "no column starts with vce_"),
        ("iq_compress", "small.dat", "no_vifi", "no column vifi"),
    ],
)
def test_iq_refuses_bad_record(tmp_path, command, name, change, message):
    records = iq_records(command)
    columns = records[name]
    if change.startswith("no_"):
        prefix = change[len("no_"):]
        records[name] = {column: values for column, values in columns.items()
                         if not column.startswith(prefix)}
    elif change.startswith("silent_"):
        columns[change[len("silent_"):]] = np.zeros_like(columns["time"])
    elif change == "same_phase":
        columns["vlobq"] = columns["vlobi"]
    elif change == "coarse":
        time = np.linspace(0, END, int(END * RF * 6) + 1)
        records[name] = {"time": time, **{column: np.interp(time, columns["time"], values)
                                          for column, values in columns.items() if column != "time"}}
    write_records(tmp_path, records)
    if change == "nan":
        path = tmp_path / name
        lines = path.read_text().splitlines()
        fields = lines[30].split()
        fields[2] = "nan"
        lines[30] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")

    result = run(*IQ_COMMANDS[command], directory=tmp_path)

    assert_fails(result, str(tmp_path / name))
    assert_fails(result, message)


def test_iq_refuses_lo_off_the_if(tmp_path):
    write_records(tmp_path, iq_records("iq_conv"))

    result = run("iq_conv", "--rf", RF, "--lo", LO - IF, "--if", IF, *WINDOW, directory=tmp_path)

    assert_fails(result, "lie 2e+08 Hz apart, not the IF of 1e+08 Hz")
