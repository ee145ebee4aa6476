import shutil
from pathlib import Path

import numpy as np
import pytest

from amrel.curves import (
    FREQUENCIES_GHZ,
    IF_HZ,
    NotReached,
    cell_sources,
    compression_point,
    describe_sources,
    frequency_gains,
    main,
    power_gains,
    POWERS_DBM,
    read_bleed_table,
    temperature_gains,
)
from amrel.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

SAMPLES_PER_PERIOD = 12
VRF_PEAK = 2e-3
CELLS = "* The cells of bench\n* amrel_core, extracted by Magic\n* amrel_bias\n"
DECK = "AMREL sweep\n.temp 27\n.param vdd=2.5\n.end\n"


# RECORD BUILDING

def write_conversion(path, rf_hz, gain_db, end=15.01e-9):
    step = 1 / (rf_hz * SAMPLES_PER_PERIOD)
    time = np.arange(4.9e-9, end, step)
    vrf = VRF_PEAK * np.cos(2 * np.pi * rf_hz * time + 0.4) + 0.02
    vif = VRF_PEAK * 10 ** (gain_db / 20) * np.cos(2 * np.pi * IF_HZ * time - 1.3)
    vif = vif + 0.3 * VRF_PEAK * np.cos(2 * np.pi * 2 * IF_HZ * time)
    table = np.column_stack([time, vif, vrf])
    np.savetxt(path, table, fmt="% .10e", header=" time vif vrf", comments="")
    return path


def frequency_run(root, gains):
    folder = root / "spec" / "frequency" / "typical"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    for ghz, gain in zip(FREQUENCIES_GHZ, gains):
        write_conversion(folder / f"frequency_{ghz}e9.dat", ghz * 1e9, gain)
    return folder


def temperature_run(root, gains):
    bench = root / "spec" / "temperature"
    for (corner, temperature), gain in gains.items():
        name = corner if temperature is None else f"{corner}_temp_{temperature}"
        folder = bench / name
        folder.mkdir(parents=True)
        degrees = {"typical": 27, "slow": -40, "fast": 125}[corner] if temperature is None else temperature
        (folder / "cells.spice").write_text(CELLS)
        (folder / "run.sp").write_text(f"AMREL conversion\n.temp {degrees}\n.param vdd=2.5\n.end\n")
        write_conversion(folder / "conv.dat", 60e9, gain)
    return bench


# COMPRESSION POINT

def test_compression_point_known_case():
    assert compression_point([-40, -20, -10, -5], [10.0, 9.9, 9.5, 8.5]) == pytest.approx(-7.5)
    assert compression_point([-40, -10, -6], [10.0, 9.8, 8.6]) == pytest.approx(-10 + 0.8 / 1.2 * 4)


def test_compression_point_is_relative_to_the_lowest_level():
    # The same curve moved by 5 dB of gain keeps its compression point.
    powers = [-40, -20, -10, -5]
    gains = np.array([10.0, 9.9, 9.5, 8.5])
    assert compression_point(powers, gains - 5) == pytest.approx(-7.5)
    assert compression_point(powers, gains, drop_db=0.5) == pytest.approx(-10)


def test_compression_point_ignores_expansion():
    point = compression_point([-40, -20, -10, -5], [10.0, 11.2, 10.5, 8.8])
    assert point == pytest.approx(-10 + 1.5 / 1.7 * 5)


def test_compression_not_reached_is_reported():
    with pytest.raises(NotReached, match="not reached"):
        compression_point([-40, -20, -10, -3], [10.0, 9.9, 9.5, 9.1])

    # A rising gain is no compression.
    with pytest.raises(NotReached):
        compression_point([-40, -20, -10, -3], [10.0, 10.5, 11.5, 12.5])
    assert issubclass(NotReached, MeasureError)


@pytest.mark.parametrize(
    "powers, gains",
    [
        ([-3, -10, -20, -40], [8.5, 9.5, 9.9, 10.0]),
        ([-40, -20, -20, -5], [10.0, 9.9, 9.5, 8.5]),
        ([-40, -20, -10, -5], [10.0, float("nan"), 9.5, 8.5]),
        ([-40, -20, -10], [10.0, 9.9, 9.5, 8.5]),
        ([-40], [10.0]),
    ],
)
def test_compression_point_refuses_bad_input(powers, gains):
    with pytest.raises(MeasureError):
        compression_point(powers, gains)


# RUN FOLDERS

def test_frequency_gains_in_order(tmp_path):
    gains = [9.0 + 0.25 * index for index in range(len(FREQUENCIES_GHZ))]
    frequency_run(tmp_path, gains)
    read = frequency_gains(tmp_path)
    assert [ghz for ghz, _ in read] == list(FREQUENCIES_GHZ)
    assert [gain for _, gain in read] == pytest.approx(gains, abs=0.01)


def test_missing_record_fails(tmp_path):
    folder = frequency_run(tmp_path, [10.0] * len(FREQUENCIES_GHZ))
    (folder / "frequency_61e9.dat").unlink()
    with pytest.raises(MeasureError, match="frequency_61e9.dat"):
        frequency_gains(tmp_path)


def test_garbled_record_fails(tmp_path):
    folder = frequency_run(tmp_path, [10.0] * len(FREQUENCIES_GHZ))
    shutil.copy(CASES / "curves_garbled.dat", folder / "frequency_60e9.dat")
    with pytest.raises(MeasureError, match="garbage"):
        frequency_gains(tmp_path)


def test_truncated_record_fails(tmp_path):
    folder = frequency_run(tmp_path, [10.0] * len(FREQUENCIES_GHZ))
    write_conversion(folder / "frequency_64e9.dat", 64e9, 10.0, end=12e-9)
    with pytest.raises(MeasureError, match="truncated"):
        frequency_gains(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no run folder"):
        power_gains(tmp_path)


def test_power_gains_give_the_compression_point(tmp_path):
    gains = [10.0, 9.99, 9.9, 9.8, 9.6, 9.4, 9.1, 8.7, 8.2, 7.9]
    folder = tmp_path / "spec" / "power" / "typical"
    folder.mkdir(parents=True)
    for dbm, gain in zip(POWERS_DBM, gains):
        write_conversion(folder / f"power_{dbm}.dat", 60e9, gain)
    read = power_gains(tmp_path)
    point = compression_point([dbm for dbm, _ in read], [gain for _, gain in read])
    assert point == pytest.approx(-8 + 0.1 / 0.4 * 2, abs=0.05)


def temperature_cases():
    gains = {}
    for offset, corner in enumerate(("typical", "slow", "fast")):
        for temperature in (-40, 27, 125):
            gains[(corner, temperature)] = 8 + 2 * offset - temperature / 100
    return gains


def test_temperature_gains_by_deck_temperature(tmp_path):
    cases = temperature_cases()
    temperature_run(tmp_path, cases)
    read = temperature_gains(tmp_path)
    for corner, points in read.items():
        assert [temperature for temperature, _ in points] == [-40, 27, 125]
        for temperature, gain in points:
            assert gain == pytest.approx(cases[(corner, temperature)], abs=0.01)


def test_temperature_missing_run_fails(tmp_path):
    cases = temperature_cases()
    del cases[("slow", 125)]
    temperature_run(tmp_path, cases)
    with pytest.raises(MeasureError, match="slow at 125 C"):
        temperature_gains(tmp_path)


def test_temperature_repeated_run_fails(tmp_path):
    cases = temperature_cases()
    cases[("fast", None)] = 12.0
    temperature_run(tmp_path, cases)
    with pytest.raises(MeasureError, match="both run fast at 125 C"):
        temperature_gains(tmp_path)


def test_cell_sources(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench conv\n* amrel_core, extracted by Magic\n.subckt amrel_core a b\n"
        ".ends\n* amrel_bias\n.subckt amrel_bias a\n.ends\n"
    )
    sources = cell_sources(tmp_path)
    assert sources == {"amrel_core": "extracted by Magic", "amrel_bias": "schematic"}
    assert describe_sources(sources) == (
        "transistors, extracted layout of amrel_core (capacitance only) with schematic netlists "
        "of amrel_bias"
    )

    (tmp_path / "cells.spice").write_text("* The cells of bench conv\n.subckt x a\n.ends\n")
    with pytest.raises(MeasureError, match="names no cell"):
        cell_sources(tmp_path)


# BLEED TABLE

EXPECTED_BLEED = [
    {"b": 0.0, "gain": 8.10, "noise figure": 14.2, "iip3": 1.5},
    {"b": 0.1, "gain": 9.00, "noise figure": 14.9, "iip3": 0.8},
    {"b": 0.25, "gain": 10.09, "noise figure": 15.9, "iip3": -0.4},
]


def test_bleed_table_by_header_names():
    assert read_bleed_table(CASES / "curves_bleed_sweep.md") == EXPECTED_BLEED


def test_bleed_table_in_another_column_order():
    rows = read_bleed_table(CASES / "curves_bleed_reordered.md")
    expected = [dict(row) for row in EXPECTED_BLEED]
    expected[2]["iip3"] = None
    assert rows == expected


def test_bleed_table_without_iip3():
    rows = read_bleed_table(CASES / "curves_bleed_no_iip3.md")
    assert rows == [{"b": 0.0, "gain": 8.10, "noise figure": 14.2},
                    {"b": 0.25, "gain": 10.09, "noise figure": 15.9}]


def test_bleed_table_leaves_out_a_failed_run():
    rows = read_bleed_table(CASES / "curves_bleed_failed_noise.md")
    assert rows == [{"b": 0.0, "gain": 8.10, "noise figure": None},
                    {"b": 0.25, "gain": 10.09, "noise figure": 15.9}]


@pytest.mark.parametrize(
    "name, message",
    [
        ("curves_bleed_garbled.md", "1O.09"),
        ("curves_bleed_short_row.md", "cells, expected 7"),
        ("curves_bleed_no_noise.md", "no column noise figure"),
        ("curves_bleed_missing_noise_value.md", "not run"),
        ("curves_absent.md", "does not exist"),
    ],
)
def test_bleed_table_refuses(name, message):
    with pytest.raises(MeasureError, match=message):
        read_bleed_table(CASES / name)


# COMMAND

def test_missing_bleed_table_fails_its_plot_alone(tmp_path):
    sweeps = tmp_path / "sweeps"
    frequency_run(sweeps, [10.0 + 0.1 * index for index in range(len(FREQUENCIES_GHZ))])
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "bleed_sweep.png").write_bytes(b"stale")

    status = main([
        "--sweeps", str(sweeps), "--temperature", str(tmp_path / "temperature"),
        "--bleed", str(tmp_path / "bleed_sweep.md"), "--doc", str(doc),
    ])
    assert status == 1
    assert (doc / "gain_frequency.png").exists()
    assert not (doc / "bleed_sweep.png").exists()
    assert not (doc / "gain_power.png").exists()
    text = (doc / "curves.md").read_text()
    assert "bleed_sweep.md does not exist" in text
    assert "| 64 | 63.9 | 10.70 |" in text


def power_run(root, gains):
    folder = root / "spec" / "power" / "typical"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    for dbm, gain in zip(POWERS_DBM, gains):
        write_conversion(folder / f"power_{dbm}.dat", 60e9, gain)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_every_figure_drawn(tmp_path):
    sweeps = tmp_path / "sweeps"
    frequency_run(sweeps, [10.0 - 0.1 * index for index in range(len(FREQUENCIES_GHZ))])
    power_run(sweeps, [10.0, 9.99, 9.9, 9.8, 9.6, 9.4, 9.1, 8.7, 8.2, 7.9])
    temperature_run(tmp_path / "temperature", temperature_cases())
    doc = tmp_path / "doc"

    status = main([
        "--sweeps", str(sweeps), "--temperature", str(tmp_path / "temperature"),
        "--bleed", str(CASES / "curves_bleed_sweep.md"), "--doc", str(doc),
    ])
    assert status == 0
    for name in ("gain_frequency", "gain_power", "gain_temperature", "bleed_sweep"):
        assert png_size(doc / f"{name}.png") == (600, 400)
    text = (doc / "curves.md").read_text()
    assert "The input 1 dB compression point is -7.5 dBm" in text
    assert "| slow | 2.5 | 10.40 | 9.73 | 8.75 | 8.75 to 10.40 |" in text
    assert "Every figure was drawn." in text


def test_power_curve_without_compression_is_reported(tmp_path):
    sweeps = tmp_path / "sweeps"
    power_run(sweeps, [10.0, 10.0, 9.95, 9.9, 9.8, 9.7, 9.6, 9.5, 9.4, 9.3])
    doc = tmp_path / "doc"
    main([
        "--sweeps", str(sweeps), "--temperature", str(tmp_path / "temperature"),
        "--bleed", str(CASES / "curves_bleed_sweep.md"), "--doc", str(doc),
    ])
    text = (doc / "curves.md").read_text()
    assert "The 1 dB compression point is not reached" in text
    assert "up to -3 dBm" in text
    assert (doc / "gain_power.png").exists()
