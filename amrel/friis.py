import argparse
import csv
import math
import sys
from pathlib import Path

from amrel.measure import finite_number

GAIN_ROW = "gain_typical"
NOISE_ROW = "noise_figure"
CORNER = "typical"
RECEIVER_NF_DB = 6.0
LNA_NF_DB = 4.0
# The receiver wants one sideband, so the budget takes AMREL's SSB noise figure. With equal
# conversion gain in both sidebands it is the DSB figure of the sign-off plus 3.01 dB, because
# the image brings source noise to the IF but no signal.
SIDEBAND_DB = 10 * math.log10(2)
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")


class BudgetError(ValueError):
    pass


# RECORD

def values_file(path):
    path = Path(path)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    if not path.is_file():
        raise BudgetError(f"no record at {path}")
    return path


def read_values(path):
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise BudgetError(f"cannot read {path}: {error}") from None

    rows = [row for row in rows if any(field.strip() for field in row)]
    if not rows or tuple(field.strip() for field in rows[0]) != VALUES_COLUMNS:
        raise BudgetError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")

    entries = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_COLUMNS):
            raise BudgetError(
                f"{path}: line {number} has {len(row)} fields, expected {len(VALUES_COLUMNS)}"
            )
        entry = {name: field.strip() for name, field in zip(VALUES_COLUMNS, row)}
        entries.append(entry | {"line": number})
    return entries


def figure(records, row, unit):
    found = []
    for path, entries in records:
        for entry in entries:
            if entry["row"] == row and entry["where"] == CORNER:
                found.append((path, entry))
    if not found:
        searched = ", ".join(str(path) for path, _ in records)
        raise BudgetError(f"no row {row} at {CORNER} in {searched}")

    values = []
    for path, entry in found:
        where = f"{path}: line {entry['line']}"
        try:
            value = float(entry["value"])
        except ValueError:
            raise BudgetError(f"{where}: cannot read {entry['value']!r} as {row}") from None
        if not math.isfinite(value):
            raise BudgetError(f"{where}: {row} is {entry['value']}, not a finite number")
        if entry["unit"] != unit:
            raise BudgetError(f"{where}: {row} is in {entry['unit']!r}, not {unit}")
        values.append(value)
    if len(set(values)) > 1:
        raise BudgetError(f"the records give {row} at {CORNER} {len(values)} different values")
    path, entry = found[0]
    return values[0], f"{path}, {entry['netlist']}"


# BUDGET

def ratio(decibels):
    return 10 ** (decibels / 10)


def lna_gain_db(mixer_nf_db, lna_nf_db=LNA_NF_DB, receiver_nf_db=RECEIVER_NF_DB):
    for name, value in (("mixer", mixer_nf_db), ("LNA", lna_nf_db), ("receiver", receiver_nf_db)):
        if not math.isfinite(value):
            raise BudgetError(f"the {name} noise figure {value} dB is not finite")
        if value < 0:
            raise BudgetError(f"the {name} noise figure {value:g} dB is below 0 dB")
    if lna_nf_db >= receiver_nf_db:
        raise BudgetError(
            f"an LNA of {lna_nf_db:g} dB leaves nothing of a {receiver_nf_db:g} dB receiver "
            "for the mixer, so no LNA gain meets it"
        )

    # F_rx = F_lna + (F_mix - 1) / G_lna
    gain = (ratio(mixer_nf_db) - 1) / (ratio(receiver_nf_db) - ratio(lna_nf_db))
    if gain <= 0:
        raise BudgetError("a noiseless mixer needs no LNA gain, so the budget has no answer in dB")
    return 10 * math.log10(gain)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.friis")
    parser.add_argument("--record", action="append", required=True, metavar="PATH",
                        help="a sign-off run folder or its spec/values.csv; give one for each run")
    parser.add_argument("--receiver-nf", type=finite_number, default=RECEIVER_NF_DB, metavar="DB")
    parser.add_argument("--lna-nf", type=finite_number, default=LNA_NF_DB, metavar="DB")
    arguments = parser.parse_args(argv)

    try:
        records = []
        for record in arguments.record:
            path = values_file(record)
            records.append((path, read_values(path)))
        gain_db, gain_from = figure(records, GAIN_ROW, "dB")
        dsb_db, noise_from = figure(records, NOISE_ROW, "dB")
        ssb_db = dsb_db + SIDEBAND_DB
        lna_db = lna_gain_db(ssb_db, arguments.lna_nf, arguments.receiver_nf)
    except BudgetError as error:
        print(f"amrel.friis: error: {error}", file=sys.stderr)
        return 1

    # The conversion gain would only weigh a stage after AMREL, which this budget does not have.
    print(f"AMREL conversion gain {gain_db:.2f} dB ({GAIN_ROW}, {gain_from})")
    print(f"AMREL noise figure {dsb_db:.2f} dB DSB ({NOISE_ROW}, {noise_from}), "
          f"{ssb_db:.2f} dB SSB")
    print(f"LNA noise figure {arguments.lna_nf:g} dB, "
          f"receiver noise figure {arguments.receiver_nf:g} dB")
    print(f"lna_gain_db = {lna_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
