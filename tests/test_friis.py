import math
import subprocess
import sys
from pathlib import Path

import pytest

from amrel.friis import BudgetError, lna_gain_db

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def budget(*records, extra=()):
    command = [sys.executable, "-m", "amrel.friis"]
    for record in records:
        command += ["--record", str(record)]
    return subprocess.run(
        [*command, *map(str, extra)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def printed_gain(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("lna_gain_db = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


# KNOWN ANSWERS

def test_hand_case():
    # SSB 10 dB is F = 10, and 6 dB against 4 dB leaves 3.981 - 2.512 = 1.4694,
    # so G = 9 / 1.4694 = 6.125, or 7.871 dB.
    assert lna_gain_db(10.0) == pytest.approx(7.871, abs=1e-3)


def test_record_uses_ssb_figure():
    # DSB 15.9 dB is SSB 18.91 dB, F = 77.81, G = 76.81 / 1.4694 = 52.27, or 17.18 dB.
    result = budget(CASES / "friis_values.csv")

    assert printed_gain(result) == pytest.approx(17.18, abs=0.01)
    assert "10.09 dB" in result.stdout
    assert "15.90 dB DSB" in result.stdout and "18.91 dB SSB" in result.stdout


def test_run_folder_and_split_records(tmp_path):
    folder = tmp_path / "run" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(
        "row,where,value,unit,netlist\nnoise_figure,typical,15.9,dB,schematic\n"
    )
    gain = tmp_path / "gain.csv"
    gain.write_text("row,where,value,unit,netlist\ngain_typical,typical,10.09,dB,schematic\n")

    assert printed_gain(budget(tmp_path / "run", gain)) == pytest.approx(17.18, abs=0.01)


def test_gain_rises_with_mixer_noise():
    assert lna_gain_db(20.0) == pytest.approx(lna_gain_db(10.0) + 10 * math.log10(99 / 9))


# REFUSALS

@pytest.mark.parametrize(
    ("mixer", "lna", "receiver", "message"),
    [
        (10.0, 6.0, 6.0, "leaves nothing"),
        (10.0, 7.0, 6.0, "leaves nothing"),
        (math.nan, 4.0, 6.0, "not finite"),
        (math.inf, 4.0, 6.0, "not finite"),
        (10.0, 4.0, math.inf, "not finite"),
        (-1.0, 4.0, 6.0, "below 0 dB"),
    ],
)
def test_impossible_budget(mixer, lna, receiver, message):
    with pytest.raises(BudgetError, match=message):
        lna_gain_db(mixer, lna, receiver)


def test_command_refuses_lna_at_receiver_figure():
    result = budget(CASES / "friis_values.csv", extra=["--lna-nf", 6])

    assert result.returncode != 0
    assert "leaves nothing" in result.stderr


@pytest.mark.parametrize(
    ("name", "message"),
    [
        ("friis_no_noise.csv", "no row noise_figure at typical"),
        ("friis_garbled.csv", "cannot read 'n/a' as noise_figure"),
        ("friis_nan.csv", "not a finite number"),
        ("friis_short_line.csv", "has 4 fields"),
        ("friis_bad_header.csv", "the header is not"),
        ("friis_conflict.csv", "2 different values"),
        ("friis_wrong_unit.csv", "not dB"),
        ("friis_missing.csv", "no record at"),
    ],
)
def test_bad_record(name, message):
    result = budget(CASES / name)

    assert result.returncode != 0
    assert "lna_gain_db" not in result.stdout
    assert message in result.stderr
