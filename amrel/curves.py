import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from amrel.measure import CONVERSION_COLUMNS, NUMBER, MeasureError, conversion, load

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "curves"
BLEED_TABLE = ROOT / "doc" / "bleed_sweep.md"
COMMAND = "make curves"

IF_HZ = 100e6
START_S = 5e-9
STOP_S = 15e-9
FREQUENCIES_GHZ = (57, 58, 59, 60, 61, 62, 63, 64)
POWERS_DBM = (-40, -30, -20, -16, -12, -10, -8, -6, -4, -3)
POWER_RF_HZ = 60e9
CORNERS = ("typical", "slow", "fast")
TEMPERATURES_C = (-40, 27, 125)
COMPRESSION_DB = 1.0
GAIN_MINIMUM_DB = 3.0

FIGURE_PIXELS = (600, 400)
FIGURE_DPI = 100

CELL_LINE = re.compile(r"^\* (\w+)(?:, (.+))?$")
TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.MULTILINE)
SUPPLY_LINE = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)
DATA_ROWS = re.compile(r"No\. of Data Rows : (\d+)")
EMPTY_CELLS = {"", "-", "n/a", "na", "not run", "not built", "none", "\u2014", "\u2013"}


class NotReached(MeasureError):
    pass


# COMPRESSION

def compression_point(powers_dbm, gains_db, drop_db=COMPRESSION_DB):
    powers = np.asarray(powers_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape:
        raise MeasureError(
            f"powers and gains must be vectors of one length, not {powers.shape} and {gains.shape}"
        )
    if powers.size < 2:
        raise MeasureError(f"the compression point needs two or more levels, not {powers.size}")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise MeasureError("a power or a gain is not finite")
    if np.any(np.diff(powers) <= 0):
        raise MeasureError("the input powers must rise strictly from the reference level")
    if not (math.isfinite(drop_db) and drop_db > 0):
        raise MeasureError(f"the compression of {drop_db:g} dB is not positive")

    # gain change from the lowest level, first crossing interpolated in dB
    change = gains - gains[0]
    below = np.nonzero(change <= -drop_db)[0]
    if below.size == 0:
        raise NotReached(
            f"the gain falls by at most {max(0.0, -float(np.min(change))):.2f} dB up to "
            f"{powers[-1]:g} dBm, so the {drop_db:g} dB point is not reached"
        )
    index = int(below[0])
    p0, p1 = powers[index - 1], powers[index]
    c0, c1 = change[index - 1], change[index]
    return float(p0 + (-drop_db - c0) * (p1 - p0) / (c1 - c0))


# RUN FOLDERS

def record_gain(folder, name, rf_hz):
    path, record = load(str(folder), name, CONVERSION_COLUMNS)
    gain, _, _ = conversion(path, record, rf_hz, IF_HZ, START_S, STOP_S)
    return gain


def bench_folder(run, bench, corner="typical"):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}")
    return folder


def frequency_gains(run):
    folder = bench_folder(run, "frequency")
    return [
        (ghz, record_gain(folder, f"frequency_{ghz}e9.dat", ghz * 1e9)) for ghz in FREQUENCIES_GHZ
    ]


def power_gains(run):
    folder = bench_folder(run, "power")
    return [(dbm, record_gain(folder, f"power_{dbm}.dat", POWER_RF_HZ)) for dbm in POWERS_DBM]


def deck_setting(folder, pattern, what):
    path = Path(folder) / "run.sp"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = sorted(set(pattern.findall(text)))
    if len(found) != 1:
        raise MeasureError(f"{path} sets {what} to {len(found)} values, not one")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: cannot read {what} {found[0]!r}") from None


def run_temperature(folder):
    return deck_setting(folder, TEMPERATURE_LINE, ".temp")


def conditions(folder):
    supply = deck_setting(folder, SUPPLY_LINE, "vdd")
    return f"typical corner at {supply:g} V and {run_temperature(folder):g} C"


def temperature_folders(run):
    bench = Path(run) / "spec" / "temperature"
    if not bench.is_dir():
        raise MeasureError(f"no run folder {bench}")

    # The folder name begins with the corner, and the deck gives the temperature.
    folders = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        corner = folder.name.split("_", 1)[0]
        if corner not in CORNERS:
            raise MeasureError(f"{folder} is of no corner among {', '.join(CORNERS)}")
        key = (corner, run_temperature(folder))
        if key in folders:
            raise MeasureError(f"{folders[key]} and {folder} both run {corner} at {key[1]:g} C")
        folders[key] = folder

    missing = [
        f"{corner} at {temperature} C"
        for corner in CORNERS
        for temperature in TEMPERATURES_C
        if (corner, float(temperature)) not in folders
    ]
    if missing:
        raise MeasureError(f"{bench} has no run of {', '.join(missing)}")
    return folders


def temperature_gains(run):
    folders = temperature_folders(run)
    return {
        corner: [
            (temperature, record_gain(folders[(corner, float(temperature))], "conv.dat", 60e9))
            for temperature in TEMPERATURES_C
        ]
        for corner in CORNERS
    }


def cell_sources(folder):
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    sources = {}
    for line in lines[1:]:
        match = CELL_LINE.match(line.strip())
        if match:
            sources[match.group(1)] = match.group(2) or "schematic"
    if not sources:
        raise MeasureError(f"{path} names no cell, so the source of the figures is unknown")
    return sources


def describe_sources(sources):
    extracted = sorted(cell for cell, source in sources.items() if source.startswith("extracted"))
    schematic = sorted(cell for cell, source in sources.items() if source == "schematic")
    other = sorted(f"{cell} ({source})" for cell, source in sources.items()
                   if cell not in extracted and cell not in schematic)
    parts = []
    if extracted:
        parts.append(f"extracted layout of {', '.join(extracted)} (capacitance only)")
    if schematic:
        parts.append(f"schematic netlists of {', '.join(schematic)}")
    if other:
        parts.append(", ".join(other))
    return "transistors, " + " with ".join(parts)


def run_detail(folder):
    counts = []
    log = Path(folder) / "run.log"
    if log.exists():
        counts = [int(count) for count in DATA_ROWS.findall(log.read_text(errors="replace"))]
    # a record of over a megabyte is kept compressed once its post has read it
    records = sorted([*Path(folder).glob("*.dat"), *Path(folder).glob("*.dat.gz")])
    minutes = None
    deck = Path(folder) / "run.sp"
    if records and deck.exists():
        minutes = (max(path.stat().st_mtime for path in records) - deck.stat().st_mtime) / 60
    return {"points": sum(counts), "transients": len(counts), "minutes": minutes}


def run_status(run):
    path = Path(str(run).rstrip("/") + ".status")
    if not path.exists():
        return None
    return path.read_text().strip()


# BLEED TABLE

def normalize_header(text):
    text = re.sub(r"\([^)]*\)", " ", text.replace("*", "").replace("`", ""))
    return " ".join(text.lower().split())


BLEED_HEADERS = {
    "b": re.compile(r"^(set )?b$"),
    "gain": re.compile(r"^(conversion |small[- ]signal )?gain(,? small[- ]signal)?$"),
    "noise figure": re.compile(r"^(dsb )?(noise figure|nf)\b.*$"),
    "iip3": re.compile(r"^(.* )?iip3\b.*$"),
}
BLEED_REQUIRED = ("b", "gain", "noise figure")


def table_blocks(lines):
    block = []
    for number, line in enumerate(lines, 1):
        if line.strip().startswith("|"):
            block.append((number, line.strip()))
        elif block:
            yield block
            block = []
    if block:
        yield block


def split_row(line):
    body = line.strip()
    if body.startswith("|"):
        body = body[1:]
    if body.endswith("|"):
        body = body[:-1]
    return [cell.strip() for cell in body.split("|")]


def table_value(text, where, optional=False):
    cleaned = re.sub(r"\([^)]*\)", " ", text.replace("*", "").replace("`", ""))
    cleaned = cleaned.replace("\u2212", "-").strip()
    if optional and cleaned.lower() in EMPTY_CELLS:
        return None
    match = re.fullmatch(r"(\S+?)\s*(dBm|dB|%)?", cleaned)
    if not match or not NUMBER.fullmatch(match.group(1)):
        raise MeasureError(f"{where}: cannot read {text!r} as a number")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_bleed_table(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} does not exist, so there is no bleed sweep to plot")
    lines = path.read_text(errors="replace").splitlines()

    # the first table with a b column
    for block in table_blocks(lines):
        header_line, header = block[0]
        names = [normalize_header(cell) for cell in split_row(header)]
        if not any(BLEED_HEADERS["b"].match(name) for name in names):
            continue

        columns = {}
        for key, pattern in BLEED_HEADERS.items():
            matches = [index for index, name in enumerate(names) if pattern.match(name)]
            if len(matches) > 1:
                raise MeasureError(
                    f"{path}: line {header_line} has {len(matches)} columns that read as {key}"
                )
            if matches:
                columns[key] = matches[0]
        missing = [key for key in BLEED_REQUIRED if key not in columns]
        if missing:
            raise MeasureError(
                f"{path}: line {header_line} has no column {', '.join(missing)}; "
                f"the columns are {', '.join(split_row(header))}"
            )

        if len(block) < 2 or not re.fullmatch(r"[|\s:-]+", block[1][1]):
            raise MeasureError(f"{path}: the table at line {header_line} has no separator line")

        rows = []
        for number, line in block[2:]:
            cells = split_row(line)
            if len(cells) != len(names):
                raise MeasureError(
                    f"{path}: line {number} has {len(cells)} cells, expected {len(names)}"
                )
            row = {}
            for key, index in columns.items():
                where = f"{path}: line {number}, column {split_row(header)[index]}"
                # a run that the sweep records as failed leaves its point out of the plot
                if key != "b" and cells[index].lower().startswith("failed"):
                    row[key] = None
                    continue
                row[key] = table_value(cells[index], where, optional=key == "iip3")
            rows.append(row)

        if len(rows) < 2:
            raise MeasureError(f"{path}: the bleed table holds {len(rows)} rows, fewer than two")
        fractions = [row["b"] for row in rows]
        if len(set(fractions)) != len(fractions):
            raise MeasureError(f"{path}: two rows have the same b")
        return sorted(rows, key=lambda row: row["b"])

    raise MeasureError(f"{path} has no table with a b column")


# PLOTS

def figure(panels=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    width, height = FIGURE_PIXELS
    fig, axes = pyplot.subplots(panels, 1, sharex=True, squeeze=False, dpi=FIGURE_DPI,
                                figsize=(width / FIGURE_DPI, (panels + 1) * height / 2 / FIGURE_DPI))
    stacked = list(axes[:, 0])
    for one in stacked:
        one.grid(True, alpha=0.3)
    return pyplot, fig, stacked[0] if panels == 1 else stacked


def save(pyplot, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=FIGURE_DPI)
    pyplot.close(fig)


def plot_frequency(points, path):
    pyplot, fig, axes = figure()
    axes.plot([ghz for ghz, _ in points], [gain for _, gain in points], "o-")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    save(pyplot, fig, path)


def plot_power(points, point_dbm, reached, path):
    pyplot, fig, axes = figure()
    powers = [dbm for dbm, _ in points]
    gains = [gain for _, gain in points]
    axes.plot(powers, gains, "o-", label="gain")
    reference = gains[0]
    axes.axhline(reference - COMPRESSION_DB, color="grey", linestyle="--", linewidth=1,
                 label=f"{COMPRESSION_DB:g} dB below the {powers[0]:g} dBm gain")
    if reached:
        axes.axvline(point_dbm, color="tab:red", linestyle=":", linewidth=1)
        axes.plot([point_dbm], [reference - COMPRESSION_DB], "s", color="tab:red")
        axes.annotate(f"input P1dB {point_dbm:.1f} dBm", (point_dbm, reference - COMPRESSION_DB),
                      textcoords="offset points", xytext=(-10, -22), ha="right")
    else:
        axes.text(0.03, 0.06, f"1 dB point not reached up to {powers[-1]:g} dBm",
                  transform=axes.transAxes)
    axes.set_xlabel("RF input power, available from 50 ohm (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(loc="lower left")
    save(pyplot, fig, path)


def plot_temperature(gains, path):
    pyplot, fig, axes = figure()
    for corner, points in gains.items():
        axes.plot([temperature for temperature, _ in points], [gain for _, gain in points], "o-",
                  label=corner)
    axes.axhline(GAIN_MINIMUM_DB, color="grey", linestyle="--", linewidth=1,
                 label=f"{GAIN_MINIMUM_DB:g} dB minimum")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.legend(loc="best")
    save(pyplot, fig, path)


def plot_bleed(rows, path):
    pyplot, fig, axes = figure()
    for key, style, label in (("gain", "o-", "gain (dB)"), ("noise figure", "s-", "noise figure (dB)")):
        points = [(row["b"], row[key]) for row in rows if row[key] is not None]
        axes.plot([b for b, _ in points], [value for _, value in points], style, label=label)
    handles, labels = axes.get_legend_handles_labels()
    intercepts = [(row["b"], row["iip3"]) for row in rows if row.get("iip3") is not None]
    if intercepts:
        right = axes.twinx()
        right.plot([b for b, _ in intercepts], [value for _, value in intercepts], "^--",
                   color="tab:green", label="model IIP3 (dBm)")
        right.set_ylabel("IIP3 (dBm)")
        more_handles, more_labels = right.get_legend_handles_labels()
        handles, labels = handles + more_handles, labels + more_labels
    axes.set_xlabel("Bleed fraction b (I_bleed / I_tail)")
    axes.set_ylabel("Gain, noise figure (dB)")
    axes.legend(handles, labels, loc="best")
    save(pyplot, fig, path)


# DOCUMENT

def capitalized(text):
    return text[:1].upper() + text[1:]


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def commit():
    result = subprocess.run(
        ["git", "log", "-1", "--format=%h", "--", "bench", "design", "layout", "amrel",
         "signoff/amrel.toml"],
        cwd=ROOT, capture_output=True, text=True,
    )
    return result.stdout.strip() or "unknown"


def run_sentence(folder, status):
    detail = run_detail(folder)
    parts = [f"Run folder {relative(folder)}"]
    if detail["transients"]:
        parts.append(f"{detail['transients']} transients, {detail['points']:,} time points")
    if detail["minutes"] is not None:
        parts.append(f"{detail['minutes']:.1f} minutes")
    if status is not None:
        parts.append(f"signoff sim exit status {status}")
    return ", ".join(parts) + "."


def frequency_section(doc, run, status):
    gains = frequency_gains(run)
    folder = bench_folder(run, "frequency")
    plot_frequency(gains, doc / "gain_frequency.png")
    values = [gain for _, gain in gains]
    return [
        "![Conversion gain against RF frequency](gain_frequency.png)",
        "",
        "The RF tone is at -40 dBm, and the LO is 100 MHz below it at 7 dBm. "
        f"{capitalized(conditions(folder))}, bench/curves/frequency.spice, "
        f"{describe_sources(cell_sources(folder))}.",
        "",
        "| RF (GHz) | LO (GHz) | Gain (dB) |",
        "|---|---|---|",
        *[f"| {ghz} | {ghz - 0.1:.1f} | {gain:.2f} |" for ghz, gain in gains],
        "",
        f"The gain spans {min(values):.2f} to {max(values):.2f} dB, a spread of "
        f"{max(values) - min(values):.2f} dB. {run_sentence(folder, status)}",
        "",
    ]


def power_section(doc, run, status):
    gains = power_gains(run)
    folder = bench_folder(run, "power")
    try:
        point = compression_point([dbm for dbm, _ in gains], [gain for _, gain in gains])
        reached = True
        summary = (f"The input 1 dB compression point is {point:.1f} dBm, interpolated in dB between "
                   f"neighbouring levels and referred to the gain at {gains[0][0]} dBm.")
    except NotReached as error:
        point, reached = None, False
        summary = f"The 1 dB compression point is not reached: {error}."
    plot_power(gains, point, reached, doc / "gain_power.png")
    return [
        "![Conversion gain against RF input power](gain_power.png)",
        "",
        "The RF tone is at 60 GHz and the LO at 59.9 GHz and 7 dBm. Power is the available power of "
        f"the 50 ohm source ahead of the L match. {capitalized(conditions(folder))}, "
        f"bench/curves/power.spice, {describe_sources(cell_sources(folder))}.",
        "",
        "| RF power (dBm) | Gain (dB) | Change (dB) |",
        "|---|---|---|",
        *[f"| {dbm} | {gain:.2f} | {round(gain - gains[0][1], 2) + 0.0:+.2f} |" for dbm, gain in gains],
        "",
        f"{summary} {run_sentence(folder, status)}",
        "",
    ]


def temperature_section(doc, run, status):
    gains = temperature_gains(run)
    folders = temperature_folders(run)
    sources = {describe_sources(cell_sources(folder)) for folder in folders.values()}
    if len(sources) != 1:
        raise MeasureError(f"the runs in {relative(run)} differ in source: {'; '.join(sorted(sources))}")
    plot_temperature(gains, doc / "gain_temperature.png")

    rows = []
    for corner, points in gains.items():
        values = [gain for _, gain in points]
        cells = " | ".join(f"{gain:.2f}" for gain in values)
        supply = deck_setting(folders[(corner, float(TEMPERATURES_C[0]))], SUPPLY_LINE, "vdd")
        rows.append(f"| {corner} | {supply:g} | {cells} | {min(values):.2f} to {max(values):.2f} |")
    detail = [run_detail(folder) for folder in folders.values()]
    minutes = [item["minutes"] for item in detail if item["minutes"] is not None]
    total = f", {sum(minutes):.1f} minutes of simulation in all" if minutes else ""
    code = f", signoff sim exit status {status}" if status is not None else ""
    return [
        "![Conversion gain against temperature at each corner](gain_temperature.png)",
        "",
        "This is the sign-off's conversion deck (bench/conv.spice, 60 GHz RF at -40 dBm, LO at "
        "59.9 GHz and 7 dBm) at each corner's process and supply, with the temperature set to -40, 27 "
        f"and 125 C. {capitalized(sources.pop())}. The dashed line is the specification's 3 dB minimum "
        "at every corner.",
        "",
        "| Corner | Supply (V) | -40 C (dB) | 27 C (dB) | 125 C (dB) | Range (dB) |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"Run folder {relative(run)}, {len(folders)} runs{total}{code}.",
        "",
    ]


def bleed_section(doc, path):
    rows = read_bleed_table(path)
    plot_bleed(rows, doc / "bleed_sweep.png")
    has_iip3 = any(row.get("iip3") is not None for row in rows)
    header = "| b | Gain (dB) | Noise figure (dB) |" + (" Model IIP3 (dBm) |" if has_iip3 else "")
    lines = [header, "|---|---|---|" + ("---|" if has_iip3 else "")]
    for row in rows:
        shown = {key: "failed" if row[key] is None else f"{row[key]:.2f}" for key in ("gain", "noise figure")}
        line = f"| {row['b']:g} | {shown['gain']} | {shown['noise figure']} |"
        if has_iip3:
            line += f" {row['iip3']:.2f} |" if row.get("iip3") is not None else " failed or not given |"
        lines.append(line)
    return [
        "![Gain, noise figure and model IIP3 against the bleed fraction](bleed_sweep.png)",
        "",
        f"The points are read from the table in {relative(path)}, whose columns are found by their "
        "headers. That file names the runs and sources behind each column, and its noise figure is "
        "an estimate from .noise." + ("" if has_iip3 else " The table gives no IIP3."),
        "",
        *lines,
        "",
    ]


def write(doc, sweeps, temperature, bleed):
    doc.mkdir(parents=True, exist_ok=True)
    sweeps_status = run_status(sweeps)
    temperature_status = run_status(temperature)

    sections = [
        ("Gain over RF frequency", "gain_frequency.png",
         lambda: frequency_section(doc, sweeps, sweeps_status), sweeps_status),
        ("Gain over RF input power", "gain_power.png",
         lambda: power_section(doc, sweeps, sweeps_status), sweeps_status),
        ("Gain over temperature", "gain_temperature.png",
         lambda: temperature_section(doc, temperature, temperature_status), temperature_status),
        ("Bleed sweep", "bleed_sweep.png", lambda: bleed_section(doc, bleed), None),
    ]

    lines = [
        f"This file is generated by `{COMMAND}` with amrel/curves.py (`make curves-plot` redraws it "
        "from the run folders) and is not edited by hand.",
        "",
        "# AMREL datasheet curves",
        "",
        "The whole mixer runs as in the sign-off, through the fixtures of bench/fixtures.spice: the "
        "50 ohm RF and LO sources with their L matches, the PMOS reference source and the 2 kohm "
        "|| 0.5 pF next stage. signoff copies the kit's models and the cells into each run, with "
        "amrel_core extracted from its layout. Each point is one transient of 15 ns at a largest step "
        "of 0.4 ps with one ngspice thread, and the gain is the 100 MHz tone of the differential IF "
        "voltage across the load over the RF tone at rf_p/rf_n, both read by amrel/measure.py over "
        "the exact 10 ns window from 5 to 15 ns.",
        "",
    ]
    failures = []
    for title, image, build, status in sections:
        lines += [f"## {title}", ""]
        try:
            if status not in (None, "0"):
                raise MeasureError(f"signoff sim exited with status {status}")
            lines += build()
        except MeasureError as error:
            (doc / image).unlink(missing_ok=True)
            reason = str(error).replace(f"{ROOT}/", "")
            failures.append(f"{title}: {reason}")
            lines += [f"No figure was drawn, because {reason}.", ""]

    lines += [
        "## Runs",
        "",
        f"The decks, circuit and measurement are those of commit {commit()}. `{COMMAND}` runs:",
        "",
        f"    signoff sim bench/curves.toml frequency power --corner typical -j 2 --out {relative(sweeps)}",
        f"    signoff sim bench/curves.toml temperature --corner typical,slow,fast "
        f"--at temp=-40,27,125 -j 2 --out {relative(temperature)}",
        "    python3 -m amrel.curves",
        "",
    ]
    if failures:
        lines += ["Figures that failed:", "", *[f"- {failure}" for failure in failures], ""]
    else:
        lines += ["Every figure was drawn.", ""]

    (doc / "curves.md").write_text("\n".join(lines))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.curves")
    parser.add_argument("--sweeps", type=Path, default=Path("build/signoff/curves-sweeps"))
    parser.add_argument("--temperature", type=Path, default=Path("build/signoff/curves-temperature"))
    parser.add_argument("--bleed", type=Path, default=BLEED_TABLE)
    parser.add_argument("--doc", type=Path, default=DOC)
    arguments = parser.parse_args(argv)

    doc = (ROOT / arguments.doc).resolve()
    failures = write(
        doc,
        (ROOT / arguments.sweeps).resolve(),
        (ROOT / arguments.temperature).resolve(),
        (ROOT / arguments.bleed).resolve(),
    )
    for failure in failures:
        print(f"amrel.curves: error: {failure}", file=sys.stderr)
    print(f"wrote {relative(doc / 'curves.md')}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
