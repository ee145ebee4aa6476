import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from amrel.measure import MeasureError, intercept, intercept_detail, two_tone

ROOT = Path(__file__).resolve().parents[1]

LOW = 100e6
HIGH = 110e6
START = 10e-9
STOP = 110e-9
END = 115e-9
STEP = 20e-12
WINDOW = ["--start", START, "--stop", STOP]

# a cubic with 6 dB of gain and its input intercept at 1 V peak
GAIN = 2.0
INTERCEPT_PEAK = 1.0
CUBIC = -4 / 3 * GAIN / INTERCEPT_PEAK**2
OHMS = 50.0


# LEVELS

def dbm(peak):
    return 10 * math.log10(peak**2 / (2 * OHMS) / 1e-3)


def peak(level_dbm):
    return math.sqrt(2 * OHMS * 1e-3 * 10 ** (level_dbm / 10))


INTERCEPT_DBM = dbm(INTERCEPT_PEAK)


# RECORD BUILDING

def even_time(end=END, step=STEP):
    return np.arange(0, end + step / 2, step)


def uneven_time(rng, end=END, step=STEP, jitter=0.4):
    count = int(end / (step * (1 - jitter))) + 2
    steps = step * (1 + jitter * rng.uniform(-1, 1, count))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, end) + 1]


def cubic_record(time, low_peak, high_peak, cubic=CUBIC, low=LOW, high=HIGH, floor=0.0):
    drive = low_peak * np.cos(2 * np.pi * low * time + 0.3) + high_peak * np.cos(
        2 * np.pi * high * time - 1.2
    )
    output = GAIN * drive + cubic * drive**3 + 0.4

    # A fixed tone on each product stands for the transient's numerical floor.
    lower, upper = sorted((low, high))
    for frequency in (2 * lower - upper, 2 * upper - lower):
        output = output + floor * np.cos(2 * np.pi * frequency * time + 0.7)
    return {"time": time, "vif": output, "vrf": drive}


def expected_amplitudes(low_peak, high_peak, cubic=CUBIC):
    scale = abs(cubic)
    return {
        "low": abs(GAIN * low_peak + cubic * (0.75 * low_peak**3 + 1.5 * low_peak * high_peak**2)),
        "high": abs(GAIN * high_peak + cubic * (0.75 * high_peak**3 + 1.5 * high_peak * low_peak**2)),
        "product_low": 0.75 * scale * low_peak**2 * high_peak,
        "product_high": 0.75 * scale * low_peak * high_peak**2,
    }


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<16}" for name in names).rstrip()
    np.savetxt(path, table, fmt="% .10e", header=header, comments="")
    return path


# COMMAND LINE

def run(*arguments, directory):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment["OMP_NUM_THREADS"] = "1"
    environment["OPENBLAS_NUM_THREADS"] = "1"
    command = [sys.executable, "-m", "amrel.measure", *map(str, arguments), "--dir", str(directory)]
    return subprocess.run(
        command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def write_levels(directory, levels, ratio=1.0, **options):
    cases = []
    for level in levels:
        name = f"twotone_{level:g}.dat"
        low_peak = peak(level) / math.sqrt(ratio)
        high_peak = peak(level) * math.sqrt(ratio)
        write_record(directory / name, cubic_record(even_time(), low_peak, high_peak, **options))
        cases.append(f"--case={level:g}:{name}")
    return cases


# TWO TONES

@pytest.mark.parametrize("ratio", [1.0, 0.5, 2.0])
@pytest.mark.parametrize("order", ["lower first", "upper first"])
def test_two_tone_known_cubic(ratio, order):
    low_peak, high_peak = 0.1, 0.1 * ratio
    record = cubic_record(even_time(), low_peak, high_peak)
    tones = (LOW, HIGH) if order == "lower first" else (HIGH, LOW)

    amplitudes = two_tone(record["time"], record["vif"], *tones, START, STOP)

    assert set(amplitudes) == {"low", "high", "product_low", "product_high"}
    for key, value in expected_amplitudes(low_peak, high_peak).items():
        assert amplitudes[key] == pytest.approx(value, rel=1e-6), key


def test_two_tone_tells_the_products_apart():
    # The product beside the stronger tone is the larger, by the ratio of the tones.
    record = cubic_record(even_time(), 0.1, 0.05)

    amplitudes = two_tone(record["time"], record["vif"], HIGH, LOW, START, STOP)

    assert amplitudes["product_low"] / amplitudes["product_high"] == pytest.approx(2, rel=1e-6)
    assert amplitudes["low"] / amplitudes["high"] == pytest.approx(2, rel=0.01)


def test_two_tone_on_uneven_steps():
    record = cubic_record(uneven_time(np.random.default_rng(5), step=5e-12), 0.1, 0.07)

    amplitudes = two_tone(record["time"], record["vif"], LOW, HIGH, START, STOP)

    for key, value in expected_amplitudes(0.1, 0.07).items():
        assert amplitudes[key] == pytest.approx(value, rel=1e-3), key


@pytest.mark.parametrize(
    ("low", "high", "stop", "end", "message"),
    [
        (LOW, LOW, STOP, END, "both tones are at"),
        (LOW, 2 * LOW, STOP, END, "at or below zero"),
        (LOW, 2.5 * LOW, STOP, END, "at or below zero"),
        (LOW, -HIGH, STOP, END, "not a positive frequency"),
        (LOW, HIGH, STOP + 1e-9, END, "not a whole number"),
        (LOW, 105e6, STOP, END, "not a whole number"),
        (LOW, HIGH, STOP, 80e-9, "truncated"),
    ],
)
def test_two_tone_refuses(low, high, stop, end, message):
    record = cubic_record(even_time(end), 0.1, 0.1)

    with pytest.raises(MeasureError, match=message):
        two_tone(record["time"], record["vif"], low, high, START, stop)


def test_two_tone_refuses_garbled_samples():
    record = cubic_record(even_time(), 0.1, 0.1)
    record["vif"][2000] = np.nan

    with pytest.raises(MeasureError, match="NaN"):
        two_tone(record["time"], record["vif"], LOW, HIGH, START, STOP)


# INTERCEPT

LEVELS = [-30.0, -25.0, -20.0]


def cubic_table(levels, ratio=1.0, cubic=CUBIC, floor=0.0):
    fundamentals, products = [], []
    for level in levels:
        low_peak = peak(level) / math.sqrt(ratio)
        high_peak = peak(level) * math.sqrt(ratio)
        amplitudes = expected_amplitudes(low_peak, high_peak, cubic)
        fundamentals.append([amplitudes["low"], amplitudes["high"]])
        products.append([amplitudes["product_low"] + floor, amplitudes["product_high"] + floor])
    return np.array(fundamentals), np.array(products)


def test_intercept_of_known_cubic():
    fundamentals, products = cubic_table(LEVELS)

    assert intercept(LEVELS, fundamentals[:, 0], products[:, 0]) == pytest.approx(
        INTERCEPT_DBM, abs=0.01
    )


def test_intercept_catches_a_factor_of_two():
    fundamentals, products = cubic_table(LEVELS, cubic=2 * CUBIC)

    assert intercept(LEVELS, fundamentals, products) == pytest.approx(
        INTERCEPT_DBM - 10 * math.log10(2), abs=0.01
    )


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_intercept_pairs_each_product_with_its_tone(ratio):
    fundamentals, products = cubic_table(LEVELS, ratio)

    detail = intercept_detail(LEVELS, fundamentals, products)

    assert detail["sides"]["low"] == pytest.approx(INTERCEPT_DBM, abs=0.01)
    assert detail["sides"]["high"] == pytest.approx(INTERCEPT_DBM, abs=0.01)

    # Swapped products put each side off by half the tone ratio in dB, and the lower is taken.
    swapped = intercept(LEVELS, fundamentals, products[:, ::-1])
    assert swapped == pytest.approx(INTERCEPT_DBM - 10 * math.log10(2), abs=0.01)


def test_intercept_takes_the_lower_side():
    fundamentals, products = cubic_table(LEVELS)
    products[:, 1] *= 2

    detail = intercept_detail(LEVELS, fundamentals, products)

    assert detail["sides"]["low"] == pytest.approx(INTERCEPT_DBM, abs=0.01)
    assert detail["iip3_dbm"] == pytest.approx(INTERCEPT_DBM - 10 * math.log10(2), abs=0.01)


def test_intercept_levels_in_any_order():
    fundamentals, products = cubic_table(LEVELS, 2.0)
    order = [2, 0, 1]

    shuffled = intercept(np.array(LEVELS)[order], fundamentals[order], products[order])

    assert shuffled == pytest.approx(intercept(LEVELS, fundamentals, products), abs=1e-12)


def test_intercept_slopes():
    fundamentals, products = cubic_table(LEVELS)

    slopes = intercept_detail(LEVELS, fundamentals, products)["slopes"]

    assert len(slopes) == 8
    for (name, _, _, _), slope in slopes.items():
        assert slope == pytest.approx(1 if name == "fundamental" else 3, abs=0.02)


@pytest.mark.parametrize(
    ("levels", "cubic", "floor", "message"),
    [
        # products at a fixed floor, 40 dB above the cubic's own
        (LEVELS, CUBIC / 100, 1e-5, "product of the low side rises 0.0"),
        # within 6 dB of the intercept, compressed
        ([-5.0, 0.0], CUBIC, 0.0, "fundamental of the low side rises 0.5"),
    ],
)
def test_intercept_refuses_wrong_slope(levels, cubic, floor, message):
    fundamentals, products = cubic_table(levels, cubic=cubic, floor=floor)

    with pytest.raises(MeasureError, match=message):
        intercept(levels, fundamentals, products)


@pytest.mark.parametrize(
    ("levels", "fundamentals", "products", "message"),
    [
        ([-30], [0.1], [1e-5], "two or more input levels"),
        ([-30, -30.5], [0.1, 0.1], [1e-5, 1e-5], "closer than"),
        ([-30, float("nan")], [0.1, 0.2], [1e-5, 1e-4], "not finite"),
        ([-30, -25], [0.1, 0.0], [1e-5, 1e-4], "zero, negative"),
        ([-30, -25], [0.1, 0.2, 0.3], [1e-5, 1e-4, 1e-3], "shape"),
        ([-30, -25], [[0.1, 0.1], [0.2, 0.2]], [1e-5, 1e-4], "do not pair up"),
    ],
)
def test_intercept_refuses_bad_input(levels, fundamentals, products, message):
    with pytest.raises(MeasureError, match=message):
        intercept(levels, fundamentals, products)


# IIP3 COMMAND

@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)])
@pytest.mark.parametrize("ratio", [1.0, 0.6])
def test_iip3_command(tmp_path, tones, ratio):
    cases = write_levels(tmp_path, LEVELS, ratio)

    result = run("iip3", "--low", tones[0], "--high", tones[1], *WINDOW, *cases, directory=tmp_path)

    values = figures(result)
    assert values["iip3_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(INTERCEPT_DBM, abs=0.01)
    low_peak = peak(-30) / math.sqrt(ratio)
    assert values["fundamental_low_m30_dbv"] == pytest.approx(
        20 * math.log10(GAIN * low_peak), abs=0.01
    )
    assert values["slope_product_high_m25_m20"] == pytest.approx(3, abs=0.01)


def test_iip3_command_refuses_floor(tmp_path):
    cases = write_levels(tmp_path, LEVELS, cubic=CUBIC / 100, floor=1e-5)

    result = run("iip3", "--low", LOW, "--high", HIGH, *WINDOW, *cases, directory=tmp_path)

    assert_fails(result, "product of the low side rises -0.0")


def test_iip3_command_refuses_truncated_record(tmp_path):
    cases = write_levels(tmp_path, LEVELS)
    path = tmp_path / "twotone_-25.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")

    result = run("iip3", "--low", LOW, "--high", HIGH, *WINDOW, *cases, directory=tmp_path)

    assert_fails(result, "truncated")


def test_iip3_command_refuses_garbled_record(tmp_path):
    cases = write_levels(tmp_path, LEVELS)
    path = tmp_path / "twotone_-20.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")

    result = run("iip3", "--low", LOW, "--high", HIGH, *WINDOW, *cases, directory=tmp_path)

    assert_fails(result, "line 101: cannot read")


@pytest.mark.parametrize(
    ("cases", "message"),
    [
        (["--case=-30:twotone_-30.dat"], "at least two --case"),
        (["--case=-30:twotone_-30.dat", "--case=-30:twotone_-25.dat"], "same input level"),
        (["--case=-30:twotone_-30.dat", "--case=-25:absent.dat"], "cannot read"),
        (["--case=-30:twotone_-30.dat", "--case=twotone_-25.dat"], "not LEVEL_DBM:FILE"),
    ],
)
def test_iip3_command_refuses_bad_cases(tmp_path, cases, message):
    write_levels(tmp_path, LEVELS)

    result = run("iip3", "--low", LOW, "--high", HIGH, *WINDOW, *cases, directory=tmp_path)

    assert_fails(result, message)


def test_iip3_command_needs_vif(tmp_path):
    cases = write_levels(tmp_path, LEVELS)
    record = cubic_record(even_time(), 0.01, 0.01)
    write_record(tmp_path / "twotone_-20.dat", {"time": record["time"], "vrf": record["vrf"]})

    result = run("iip3", "--low", LOW, "--high", HIGH, *WINDOW, *cases, directory=tmp_path)

    assert_fails(result, "no column vif")
