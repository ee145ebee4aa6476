import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
RF = 60e9
IF = 100e6
PHASES = 16
BLEED = ("onoise_n.xfcore.x2.nsg13_hv_pmos", "onoise_n.xfcore.x7.nsg13_hv_pmos")
NOISE = ["noise", "--rf", RF, "--if", IF, "--power", -40, "--start", 5e-9, "--stop", 15e-9]


def run(directory, *extra):
    command = [sys.executable, "-m", "amrel.measure", *map(str, NOISE), *map(str, extra)]
    return subprocess.run(
        [*command, "--dir", str(directory)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


# RECORDS

def write_conversion(path, gain_db, vrf_peak):
    time = np.arange(0, 15.2e-9, 1 / (RF * 40))
    vrf = vrf_peak * np.cos(2 * np.pi * RF * time + 0.3)
    vif = vrf_peak * 10 ** (gain_db / 20) * np.cos(2 * np.pi * IF * time - 1.2)
    table = np.column_stack([time, vif, vrf])
    np.savetxt(path / "noise_conv.dat", table, fmt="% .10e", header=" time vif vrf", comments="")


def phase_lines(index, source, circuit, bleed, flicker, kelvin, frequency, levels):
    # densities in V/rtHz, as ngspice prints them; the bleed and its flicker are shares of circuit
    leg = math.sqrt(source / 2)
    bleed_device = math.sqrt(bleed / 2)
    flicker_part = math.sqrt(flicker / 4)
    rest = circuit - bleed
    lines = [
        f"phase {index}",
        f"lob_p = {levels[0]}",
        f"lob_n = {levels[1]}",
        f"frequency = {frequency:.10e}",
        f"inoise_spectrum = {1e-4:.10e}",
        f"onoise_rsource_p = {leg:.10e}",
        f"onoise_rsource_p_thermal = {leg:.10e}",
        f"onoise_rsource_n = {leg:.10e}",
        f"onoise_rsource_n_thermal = {leg:.10e}",
        f"onoise_n.xfcore.x5.nr1_body thermal noise = {math.sqrt(rest):.10e}",
        f"onoise_n.xfcore.x5.nr1 = {math.sqrt(rest):.10e}",
    ]
    for device in BLEED:
        # PSP names its two flicker terms alike
        lines += [
            f"{device} = {bleed_device:.10e}",
            f"{device}_flicker = {flicker_part:.10e}",
            f"{device}_flicker = {flicker_part:.10e}",
        ]
    lines += [
        f"onoise_spectrum = {math.sqrt(source + circuit):.10e}",
        f"v(kelvin) = {kelvin:.10e}",
    ]
    return lines


def write_contributions(
    path, sources, circuits, bleed_share=0.1, flicker_share=0.0, kelvin=290.0,
    frequency=IF, count=PHASES, title="AMREL frozen noise contributions at 100 MHz",
):
    lines = [title]
    for index in range(count):
        angle = 2 * np.pi * index / count
        levels = (2.2 + 0.15 * math.cos(angle), 2.2 - 0.15 * math.cos(angle))
        circuit = circuits[index]
        lines += phase_lines(
            index, sources[index], circuit, bleed_share * circuit,
            flicker_share * circuit, kelvin, frequency, levels,
        )
    (path / "noise_devices.txt").write_text("\n".join(lines) + "\n")


def setup(path, source=1e-17, share=3.0, **options):
    write_conversion(path, 10.0, 0.003)
    # unequal phases, so that a median or a single phase would read wrong
    sources = source * np.linspace(0.5, 1.5, PHASES)
    circuits = share * source * np.linspace(1.5, 0.5, PHASES) ** 2
    write_contributions(path, sources, circuits, **options)
    return float(np.mean(sources)), float(np.mean(circuits))


# KNOWN ANSWERS

@pytest.mark.parametrize("share", [1.0, 3.0])
def test_figure_is_total_over_source(tmp_path, share):
    source, circuit = setup(tmp_path, share=share)

    values = figures(run(tmp_path))

    assert values["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + circuit / source), abs=1e-4)
    assert values["noise_source_nv_rthz"] == pytest.approx(1e9 * math.sqrt(source), rel=1e-6)
    assert values["noise_circuit_nv_rthz"] == pytest.approx(1e9 * math.sqrt(circuit), rel=1e-6)


def test_source_is_taken_at_290_kelvin(tmp_path):
    source, circuit = setup(tmp_path, kelvin=300.15)

    values = figures(run(tmp_path))

    # the simulated source noise is scaled to 290 K, the rest is kept
    reference = source * 290 / 300.15
    expected = 10 * math.log10(1 + circuit / reference)
    assert values["nf_dsb_db"] == pytest.approx(expected, abs=1e-4)


def test_bleed_flicker_is_left_out(tmp_path):
    source, circuit = setup(tmp_path, share=3.0, bleed_share=0.2, flicker_share=0.15)

    values = figures(run(tmp_path))

    counted = 0.85 * circuit
    assert values["nf_dsb_db"] == pytest.approx(10 * math.log10(1 + counted / source), abs=1e-4)
    assert values["bleed_share_pct"] == pytest.approx(100 * 0.05 / 0.85, rel=1e-6)
    assert values["bleed_flicker_share_pct"] == pytest.approx(100 * 0.15 / 0.85, rel=1e-6)


def test_source_cross_check(tmp_path):
    source, _ = setup(tmp_path)

    values = figures(run(tmp_path))

    # both sidebands of a 50 ohm source, through the port ratio and the conversion gain
    open_circuit = math.sqrt(8 * 50 * 1e-7)
    converted = 2 * 4 * BOLTZMANN * 290 * 50 * (0.003 / open_circuit) ** 2 * 10
    assert values["source_frozen_over_converted_db"] == pytest.approx(
        10 * math.log10(source / converted), abs=1e-3
    )
    assert values["gain_db"] == pytest.approx(10.0, abs=1e-3)


# REFUSALS

@pytest.mark.parametrize(
    ("options", "message"),
    [
        ({"count": 15}, "15 phases, expected 16"),
        ({"frequency": 60e9}, "not at the IF"),
        ({"kelvin": 0.0}, "not positive"),
        ({"title": "something else"}, "does not begin with"),
        ({"flicker_share": 0.2, "bleed_share": 0.1}, "flicker noise exceeds"),
    ],
)
def test_refuses_bad_record(tmp_path, options, message):
    setup(tmp_path, **options)

    result = run(tmp_path)

    assert result.returncode != 0
    assert message in result.stderr
    assert "nf_dsb_db" not in result.stdout


def edit(path, old, new, count=1):
    text = (path / "noise_devices.txt").read_text()
    assert old in text
    (path / "noise_devices.txt").write_text(text.replace(old, new, count))


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        ("onoise_rsource_n = ", "onoise_rsource_m = ", "has no onoise_rsource_n"),
        ("onoise_n.xfcore.x2.nsg13_hv_pmos = ", "bleed ", "cannot read"),
        ("onoise_spectrum = ", "onoise_spectrum = nan # ", "cannot read"),
        ("v(kelvin) = 2.9000000000e+02", "v(kelvin) = nan", "not a finite number"),
        ("phase 1\n", "phase 2\n", "expected phase 1"),
        ("lob_n = ", "lob_p = ", "gives lob_p 2 times"),
    ],
)
def test_refuses_garbled_line(tmp_path, old, new, message):
    setup(tmp_path)
    edit(tmp_path, old, new)

    result = run(tmp_path)

    assert result.returncode != 0
    assert message in result.stderr


def test_refuses_missing_bleed(tmp_path):
    setup(tmp_path)

    result = run(tmp_path, "--bleed", r"onoise_n\.xfcore\.\w+\.nsg13_lv_pmos")

    assert result.returncode != 0
    assert "no contribution matches the bleed devices" in result.stderr


def test_refuses_levels_on_one_side(tmp_path):
    setup(tmp_path)
    text = (tmp_path / "noise_devices.txt").read_text().splitlines()
    text = ["lob_n = 1.0" if line.startswith("lob_n = ") else line for line in text]
    (tmp_path / "noise_devices.txt").write_text("\n".join(text) + "\n")

    result = run(tmp_path)

    assert result.returncode != 0
    assert "never change sides" in result.stderr


@pytest.mark.parametrize("name", ["noise_devices.txt", "noise_conv.dat"])
def test_refuses_missing_file(tmp_path, name):
    setup(tmp_path)
    (tmp_path / name).unlink()

    result = run(tmp_path)

    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_refuses_empty_file(tmp_path):
    setup(tmp_path)
    (tmp_path / "noise_devices.txt").write_text("")

    result = run(tmp_path)

    assert result.returncode != 0
    assert "does not begin with" in result.stderr

