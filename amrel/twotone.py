import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

from amrel.measure import (
    INTERCEPT_SIDES,
    MeasureError,
    build_parser,
    intercept_detail,
    level_label,
    load,
    parse_level,
    tone,
    two_tone,
)
from amrel.signoff_output import read_post

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/twotone.toml"
BENCH = "twotone"
CORNER = "typical"
DOC = ROOT / "doc" / "twotone.md"

# Only products of eleventh order and above fall at 50 MHz, so the bin reads the floor.
FLOOR_HZ = 50e6
EARLIER_S = 20e-9

ROWS = re.compile(r"No\. of Data Rows : (\d+)")
SCHEMATIC = re.compile(r"Schematic of (.+?); runs in")


# RUN

def post_arguments(root):
    with open(root / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise MeasureError(f"{CONFIG} has {len(benches)} benches named {BENCH}")
    words = shlex.split(benches[0]["post"])
    if words[:3] != ["python3", "-m", "amrel.measure"]:
        raise MeasureError(f"the post step of {BENCH} is not amrel.measure: {benches[0]['post']}")
    return benches[0]["post"], build_parser().parse_args(words[3:])


def commit(root):
    result = subprocess.run(
        ["git", "log", "-1", "--format=%h", "--", "bench/twotone.spice", CONFIG, "amrel/measure.py",
         "bench/fixtures.spice", "design", "layout"],
        cwd=root, capture_output=True, text=True,
    )
    return result.stdout.strip() or "unknown"


# RECORDS

def window_detail(directory, arguments, start, stop):
    levels, fundamentals, products = [], [], []
    for text in arguments.case:
        level, name = parse_level(text)
        _, record = load(directory, name, ["time", "vif"])
        amplitudes = two_tone(record["time"], record["vif"], arguments.low, arguments.high, start, stop)
        levels.append(level)
        fundamentals.append([amplitudes["low"], amplitudes["high"]])
        products.append([amplitudes["product_low"], amplitudes["product_high"]])
    return intercept_detail(levels, fundamentals, products, arguments.slope_tolerance)


def floor_bins(directory, arguments):
    floors = {}
    for text in arguments.case:
        level, name = parse_level(text)
        _, record = load(directory, name, ["time", "vif"])
        amplitude = abs(tone(record["time"], record["vif"], FLOOR_HZ, arguments.start, arguments.stop))
        floors[level] = amplitude
    return floors


def output_count(path, text):
    return times(path.read_text(errors="replace").count(text))


def times(count):
    return {0: "never", 1: "once", 2: "twice"}.get(count, f"{count} times")


def unjudged_levels(directory, arguments):
    lines = [
        "## Levels, unjudged",
        "",
        "Peak differential IF amplitudes in dBV, read by this script from the records that exist, "
        "without the slope checks.",
        "",
        "| Tone power (dBm) | 100 MHz tone | 110 MHz tone | 90 MHz product | 120 MHz product |",
        "|---|---|---|---|---|",
    ]
    for text in sorted(arguments.case, key=lambda text: parse_level(text)[0]):
        level, name = parse_level(text)
        try:
            _, record = load(directory, name, ["time", "vif"])
            amplitudes = two_tone(
                record["time"], record["vif"], arguments.low, arguments.high,
                arguments.start, arguments.stop,
            )
        except MeasureError as error:
            lines.append(f"| {level:g} | {error} | | | |")
            continue
        cells = " | ".join(
            f"{20 * math.log10(amplitudes[key]):.2f}" if amplitudes[key] > 0 else "zero"
            for key in ("low", "high", "product_low", "product_high")
        )
        lines.append(f"| {level:g} | {cells} |")
    return lines + [""]


# DOCUMENT

def write(root, run, log, status):
    post, arguments = post_arguments(root)
    directory = run / "spec" / BENCH / CORNER
    post_log = directory / "post.log"
    run_log = directory / "run.log"
    figures, post_failures = read_post(post_log) if post_log.exists() else ({}, [])
    output = log.read_text(errors="replace") if log.exists() else ""
    code = status.read_text().strip() if status.exists() else "missing"

    failures = []
    if code != "0":
        failures.append(f"`signoff sim` exited with status {code}.")
    if post_failures:
        figures = {}
        failures += [f"{failure}." for failure in post_failures]
    elif "iip3_dbm" not in figures:
        failures.append("The post step printed no iip3_dbm.")
    messages = []
    if run_log.exists():
        messages += [line.strip() for line in run_log.read_text(errors="replace").splitlines()
                     if re.search(r"error|Error|ERROR|timestep too small", line)]
    if not directory.exists():
        failures.append(f"The run folder {directory.relative_to(root)} does not exist.")

    rows = [int(count) for count in ROWS.findall(run_log.read_text(errors="replace"))] if run_log.exists() else []
    schematic = SCHEMATIC.search(output)
    schematic_cells = schematic.group(1) if schematic else None
    minutes = None
    start_file, end_file = directory / "run.sp", post_log if post_log.exists() else run_log
    if start_file.exists() and end_file.exists():
        minutes = (end_file.stat().st_mtime - start_file.stat().st_mtime) / 60

    lines = [
        "This file is generated by `make twotone` with amrel/twotone.py and is not edited by hand.",
        "",
        "# AMREL two-tone intercept at typical",
        "",
        "The whole circuit is driven by two RF tones of equal available power at 60.00 and 60.01 GHz, "
        "from the 50 ohm source and L match of bench/fixtures.spice, with the LO at 59.9 GHz and 7 dBm. "
        "The IF tones fall at 100 and 110 MHz and the third-order products at 90 and 120 MHz. "
        "bench/twotone.spice runs three levels a tone in one deck at the typical corner (tt, 2.5 V, 27 C), and "
        "`python3 -m amrel.measure iip3` reads the four tones of the differential IF voltage across the load.",
        "",
        "Each product is referred to the tone beside it, so the lower product (90 MHz) gives the lower "
        "side's intercept and the upper product (120 MHz) the upper side's. The IIP3 is the lower of the two, "
        "in dBm of available power of one tone, read at the lowest level. Every slope between neighbouring "
        f"levels must be within {arguments.slope_tolerance:g} dB/dB of 1 (tones) and 3 (products), "
        "or the measurement fails.",
        "",
        f"Each level is a transient to {1e9 * arguments.stop:g} ns at a largest step of 0.4 ps with one "
        f"ngspice thread. The window is {1e9 * arguments.start:g} to {1e9 * arguments.stop:g} ns, "
        "which holds whole periods of all four IF tones. The bias lines and coupling capacitors settle "
        f"for {1e9 * arguments.start:g} ns before it opens, five time constants of the 10 ns differential "
        "tail that an earlier two-tone run showed on the bias lines.",
        "",
    ]
    if schematic_cells and "amrel_core" not in schematic_cells:
        lines += [
            "The figures come from the extracted layout of amrel_core (capacitance only) and the "
            f"schematic netlists of {schematic_cells}, with the kit's models.",
            "",
        ]
    elif schematic_cells:
        lines += [f"The figures come from the schematic netlists of {schematic_cells} with the kit's models.", ""]
    else:
        lines += ["The sign-off output does not say which cells were simulated as schematics.", ""]

    lines += [
        "The specification sets its IIP3 rows (at least -3 dBm, and 0 dBm as a stretch) on the model, "
        "so the sign-off judges no row with this transistor figure. It is the figure that the model's "
        "two-tone run is compared with.",
        "",
    ]

    # result
    lines += ["## Result", ""]
    if "iip3_dbm" in figures:
        lines += [
            "| Figure | Value (dBm) |",
            "|---|---|",
            f"| IIP3 | {figures['iip3_dbm']:.2f} |",
            f"| Lower side (90 MHz product) | {figures['iip3_low_dbm']:.2f} |",
            f"| Upper side (120 MHz product) | {figures['iip3_high_dbm']:.2f} |",
            "",
            f"The transistors' IIP3 of {figures['iip3_dbm']:.2f} dBm is "
            f"{'above' if figures['iip3_dbm'] >= 0 else 'below'} the 0 dBm stretch level and "
            f"{'above' if figures['iip3_dbm'] >= -3 else 'below'} the -3 dBm row.",
            "",
        ]
        levels = sorted(parse_level(text)[0] for text in arguments.case)
        floors = {}
        floor_error = None
        try:
            floors = floor_bins(directory, arguments)
        except MeasureError as error:
            floor_error = str(error)

        lines += [
            "## Levels",
            "",
            "Peak differential IF amplitudes in dBV. The 50 MHz bin holds only products of eleventh order "
            "and above, so it shows the transient's floor under the products.",
            "",
            "| Tone power (dBm) | 100 MHz tone | 110 MHz tone | 90 MHz product | 120 MHz product | 50 MHz bin |",
            "|---|---|---|---|---|---|",
        ]
        for level in levels:
            label = level_label(level)
            floor = f"{20 * math.log10(floors[level]):.1f}" if floors.get(level, 0) > 0 else "not read"
            lines.append(
                f"| {level:g} | {figures[f'fundamental_low_{label}_dbv']:.2f} "
                f"| {figures[f'fundamental_high_{label}_dbv']:.2f} "
                f"| {figures[f'product_low_{label}_dbv']:.2f} "
                f"| {figures[f'product_high_{label}_dbv']:.2f} | {floor} |"
            )
        if floor_error:
            lines += ["", f"The 50 MHz bin could not be read: {floor_error}"]
        lines += [
            "",
            "## Slopes",
            "",
            "| Levels (dBm) | 100 MHz tone | 110 MHz tone | 90 MHz product | 120 MHz product |",
            "|---|---|---|---|---|",
        ]
        for below, above in zip(levels, levels[1:]):
            pair = f"{level_label(below)}_{level_label(above)}"
            lines.append(
                f"| {below:g} to {above:g} "
                f"| {figures[f'slope_fundamental_low_{pair}']:.3f} "
                f"| {figures[f'slope_fundamental_high_{pair}']:.3f} "
                f"| {figures[f'slope_product_low_{pair}']:.3f} "
                f"| {figures[f'slope_product_high_{pair}']:.3f} |"
            )
        lines.append("")

        # settling
        start, stop = arguments.start - EARLIER_S, arguments.stop - EARLIER_S
        lines += ["## Settling", ""]
        try:
            earlier = window_detail(directory, arguments, start, stop)
            moved = max(
                abs(earlier["product_db"][side][index] - figures[f"product_{side}_{level_label(level)}_dbv"])
                for side in INTERCEPT_SIDES
                for index, level in enumerate(earlier["levels_dbm"])
            )
            lines += [
                f"Read over {1e9 * start:g} to {1e9 * stop:g} ns instead, {1e9 * EARLIER_S:g} ns earlier, "
                f"the IIP3 is {earlier['iip3_dbm']:.2f} dBm "
                f"({round(earlier['iip3_dbm'] - figures['iip3_dbm'], 2) + 0.0:+.2f} dB), and no product moves by more than "
                f"{moved:.2f} dB.",
                "",
            ]
        except MeasureError as error:
            lines += [
                f"Read over {1e9 * start:g} to {1e9 * stop:g} ns instead, {1e9 * EARLIER_S:g} ns earlier, "
                f"the measurement fails: {error}",
                "",
            ]

    else:
        lines += ["No IIP3 was measured. The failures are listed below.", ""]
        lines += unjudged_levels(directory, arguments)

    # run
    lines += [
        "## Run",
        "",
        f"The run was made with `make twotone`, with the deck, circuit and measurement of commit "
        f"{commit(root)}. The target runs "
        f"`signoff sim {CONFIG} {BENCH} --corner {CORNER} -j 1 --out {run.relative_to(root)}` "
        f"and then this script. The post step is `{post}`.",
        "",
    ]
    if rows:
        counted = ", ".join(f"{count:,}" for count in rows)
        lines.append(f"The transients wrote {counted} time points ({sum(rows):,} in all).")
    else:
        lines.append("The run log gives no count of time points.")
    if minutes is not None:
        lines.append(f"The deck and its post step took {minutes:.1f} minutes.")
    lines += [
        f"The records and logs are in {directory.relative_to(root)} and the sign-off output in "
        f"{log.relative_to(root)}.",
        "",
    ]

    # notices
    warnings = []
    if run_log.exists():
        warnings = [line.strip() for line in run_log.read_text(errors="replace").splitlines()
                    if line.startswith("Warning:") or "received NaN" in line]
    if warnings:
        lines += [
            "## Notices",
            "",
            "ngspice printed these notices while it searched for the operating points, and gmin "
            f"stepping completed {output_count(run_log, 'Dynamic gmin stepping completed')}:",
            "",
        ]
        lines += [f"- `{' '.join(text.split())}` ({times(warnings.count(text))})"
                  for text in dict.fromkeys(warnings)]
        lines.append("")

    # failures
    lines += ["## Failures", ""]
    if failures or messages:
        lines += [f"- {failure}" for failure in failures]
        lines += [f"- `{message}`" for message in dict.fromkeys(messages)]
    else:
        lines.append("The run and its post step completed, and every slope was within its tolerance.")
    lines.append("")

    DOC.write_text("\n".join(lines))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.twotone")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/twotone"))
    parser.add_argument("--log", type=Path, default=Path("build/twotone.log"))
    parser.add_argument("--status", type=Path, default=Path("build/twotone.status"))
    arguments = parser.parse_args(argv)
    run = (ROOT / arguments.run).resolve()
    log = (ROOT / arguments.log).resolve()
    status = (ROOT / arguments.status).resolve()
    try:
        failed = write(ROOT, run, log, status)
    except MeasureError as error:
        print(f"amrel.twotone: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOC.relative_to(ROOT)}")
    return failed


if __name__ == "__main__":
    sys.exit(main())
