import concurrent.futures
import dataclasses
import re
import subprocess
import sys
import time
from pathlib import Path

from amrel.crossings import CrossingsError, describe_netlists, revision_words, with_includes
from amrel.signoff_output import exit_failure, read_printed

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("bench/bleed_sweep.toml")
REPORT = Path("doc/bleed_sweep.md")
RUNS = Path("build/bleed_sweep")
FRACTIONS = [0, 0.05, 0.10, 0.15, 0.20, 0.25]
CORNER = "typical"
PINNED = {"temp": 27, "vdd": 2.5}
CORE = "amrel_core"
RUNS_AT_ONCE = 2

# figures that each bench must print
NEEDED = {
    "conv": ["gain_db"],
    "compress": ["gain_large_db", "gain_change_db"],
    "noise": ["nf_dsb_db"],
    "model": ["iip3_dbm"],
    "bleed": ["bleed_fraction_p", "bleed_fraction_n", "bleed_error_pct"],
    "bleed_off": ["bleed_fraction_p", "bleed_fraction_n"],
}


BENCHES = list(NEEDED)
TRUNCATED_FAILURE = re.compile(r"signoff left \d+ figures out of its line, so they were not read")


class SweepError(ValueError):
    pass


@dataclasses.dataclass
class Column:
    heading: str
    bench: str
    figures: list
    digits: int

    def value(self, run):
        return sum(run.figures[name] for name in self.figures)


COLUMNS = [
    Column("Gain (dB)", "conv", ["gain_db"], 2),
    Column("Gain at -12 dBm (dB)", "compress", ["gain_large_db"], 2),
    Column("Compression (dB)", "compress", ["gain_change_db"], 2),
    Column("DSB noise figure, estimate (dB)", "noise", ["nf_dsb_db"], 2),
    Column("IIP3, model (dBm)", "model", ["iip3_dbm"], 2),
    Column("Bleed fraction", "bleed", ["bleed_fraction_p", "bleed_fraction_n"], 4),
    Column("Bleed error (%)", "bleed", ["bleed_error_pct"], 2),
]


@dataclasses.dataclass
class Run:
    fraction: float
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlists: str = None
    failures: list = dataclasses.field(default_factory=list)
    missed: list = dataclasses.field(default_factory=list)
    seconds: float = 0.0


# RUNS

def bench_for(column_bench, fraction):
    # b = 0 sets no fraction for the bias post step to hold, so it has its own bench
    if column_bench == "bleed" and fraction == 0:
        return "bleed_off"
    return column_bench


def command_for(fraction, bench, config, runs):
    # Rows sweep temperature and supply through their own at, so both are pinned to the
    # typical corner's values, and mismatch rows would add sampled runs.
    command = ["signoff", "sim", str(config), bench, "--corner", CORNER, "--at", f"b={fraction:g}"]
    for key, value in PINNED.items():
        command += ["--at", f"{key}={value:g}"]
    return command + ["--samples", "0", "-j", "1", "--out", str(runs / f"b{fraction:.2f}" / bench)]


def simulate(fraction, bench, cells, config=CONFIG, runs=RUNS, root=ROOT):
    command = command_for(fraction, bench, config, runs)
    (root / runs / f"b{fraction:.2f}").mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        finished = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace")
    except OSError as error:
        run = Run(fraction, bench)
        run.failures.append(f"signoff could not be started: {error.strerror}")
        return run
    seconds = time.monotonic() - started
    (root / runs / f"b{fraction:.2f}" / f"{bench}.log").write_text(
        " ".join(command) + "\n" + finished.stdout + f"\n{seconds:.0f} s\n")
    run = read_run(finished.stdout, finished.returncode, fraction, bench, cells)
    run.seconds = seconds
    return run


def read_run(text, returncode, fraction, bench, cells):
    # A measure repeated in a loop is printed as its range (lp=1.99..2.32), which the table never uses.
    printed = read_printed(text, bench, CORNER, {"b": fraction, **PINNED}, ranges=True)
    run = Run(fraction, bench, printed.figures, printed.verdicts, printed.netlists, printed.failures)
    broken = printed.broken

    # signoff shortens a long line ("and 10 more"), as it does for the model bench; the table
    # reads only NEEDED, so a shortened line fails only where one of those is not shown
    if not broken and all(name in run.figures for name in NEEDED[bench]):
        run.failures = [failure for failure in run.failures if not TRUNCATED_FAILURE.fullmatch(failure)]

    # figures of the table
    if not broken:
        for name in NEEDED[bench]:
            if name not in run.figures:
                run.failures.append(f"printed no {name}")

    # the core must be the extracted one
    if run.netlists is None:
        if not broken:
            run.failures.append("signoff did not name the netlists of the run")
    elif run.netlists.startswith("Schematic of ") and CORE in run.netlists.removeprefix("Schematic of ").split(", "):
        run.failures.append(f"{CORE} ran from its schematic, not its extracted layout")

    # verdicts, which the table notes beside the figure but which do not void it
    for name, (status, words) in run.verdicts.items():
        if status.startswith("missed"):
            run.missed.append(name)
        elif not status.startswith(("met", "measured")) and not broken:
            run.failures.append(f"row {name} {status}: {words}")

    if failure := exit_failure(returncode, printed):
        run.failures.append(failure)
    return run


# REPORT

def cell(run, column):
    if column.figures == ["bleed_error_pct"] and run.bench == "bleed_off" and not run.failures:
        return "no set fraction"
    if run.failures:
        return "failed: " + "; ".join(text.replace("|", "/") for text in run.failures)
    value = column.value(run)
    text = f"{value:.1e}" if 0 < abs(value) < 10 ** -column.digits else f"{value:.{column.digits}f}"
    if run.missed:
        text += f" (row {', '.join(run.missed)} missed)"
    return text


def in_order(netlists, cells):
    # signoff lists the schematic cells in no fixed order
    if not netlists.startswith("Schematic of "):
        return netlists
    schematic = netlists.removeprefix("Schematic of ").split(", ")
    order = {name: index for index, name in enumerate(cells)}
    return "Schematic of " + ", ".join(sorted(schematic, key=lambda name: order.get(name, len(cells))))


def render(results, cells, elapsed_s, revision):
    runs = sorted(results.values(), key=lambda run: (run.fraction, BENCHES.index(run.bench)))
    failed = [run for run in runs if run.failures]
    sources = {describe_netlists(in_order(run.netlists, cells), cells) for run in runs if run.netlists}
    source = " or ".join(sorted(sources)) if sources else "no netlist that signoff named"

    lines = [
        "This file is generated by `make bleed-sweep` with amrel/bleed_sweep.py and is not edited by hand.",
        "",
        "# AMREL bleed sweep",
        "",
        "The bleed fraction b is the share of the tail current that the PMOS sources feed into the quad "
        "emitters. It is the parameter b of design/amrel.spice, from 0 to 0.25, and 0.25 is the landed "
        "circuit. b sizes the PMOS diode MB in amrel_bias, which the core's bleed sources copy, so the "
        "bleed follows b while the tail stays the mirror of the reference. At b = 0 the bleed line is "
        "strapped to vdd and the sources are off.",
        "",
        "The conv, compress, noise and model benches and the bias bench run once at each b, at the typical "
        f"corner (tt, {PINNED['vdd']:g} V, {PINNED['temp']:g} C), through {CONFIG.as_posix()}. It includes "
        "signoff/amrel.toml and adds the bias bench with its set fraction taken from b (bench bleed), and at "
        "b = 0, where there is no set fraction, the same bench without one (bench bleed_off).",
        "",
        f"Every figure comes from {source} with the kit's models, except IIP3, which is the model's figure "
        "from the model bench. The gain is conv's gain_db at -40 dBm, and the gain at -12 dBm and the "
        "compression are compress's gain_large_db and gain_change_db. The bleed fraction is the sum of the "
        "two sides' bleed currents over the tail current, read from the sense drops, and its error is "
        "against b.",
        "",
        "The noise figure is an estimate from .noise at 16 frozen LO phases, as the noise bench makes it, "
        "and not a periodic noise analysis. The frozen copy in that bench places amrel_bias itself, so at "
        "b = 0 its bleed diode takes the size of b = 0.001 (a bleed of 0.1% of the tail), since the strap "
        "to vdd is in the top level.",
        "",
        f"The {len(runs)} runs took {elapsed_s / 60:.1f} minutes, {RUNS_AT_ONCE} at a time with one ngspice "
        f"thread each{revision}. Each run's command, output and time are kept in "
        f"{RUNS.as_posix()}/bB/BENCH.log, and its files in {RUNS.as_posix()}/bB/BENCH.",
        "",
        "## Results",
        "",
        "| b | " + " | ".join(column.heading for column in COLUMNS) + " |",
        "|---|" + "---|" * len(COLUMNS),
    ]
    for fraction in FRACTIONS:
        cells_text = [cell(results[(fraction, bench_for(column.bench, fraction))], column) for column in COLUMNS]
        lines.append(f"| {fraction:.2f} | " + " | ".join(cells_text) + " |")
    lines.append("")

    # failures
    lines += ["## Failures", ""]
    if failed:
        lines.append(f"{len(failed)} of the {len(runs)} runs failed, and each failed figure gives its reason "
                     "in the table. The failed runs are:")
        lines.append("")
        lines += [f"- {run.bench} at b = {run.fraction:.2f}" for run in failed]
    else:
        lines.append(f"None of the {len(runs)} runs failed. Each printed every figure of the table.")
    lines.append("")
    return "\n".join(lines)


# MAIN

def read_cells(config, root):
    try:
        parts = with_includes(root / config, root)
    except CrossingsError as error:
        raise SweepError(str(error)) from None
    cells = [name for part in parts for name in part.get("library", {}).get("cells", [])]
    if not cells:
        raise SweepError(f"{config} and its includes list no cells")
    return cells


def main(root=ROOT, config=CONFIG, report=REPORT, runs=RUNS):
    started = time.monotonic()
    try:
        cells = read_cells(config, root)
    except SweepError as error:
        print(f"amrel.bleed_sweep: error: {error}", file=sys.stderr)
        return 1

    revision = revision_words(root)
    jobs = [(fraction, bench_for(bench, fraction)) for fraction in FRACTIONS
            for bench in dict.fromkeys(column.bench for column in COLUMNS)]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {pool.submit(simulate, fraction, bench, cells, config, runs, root): (fraction, bench)
                   for fraction, bench in jobs}
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            results[futures[future]] = run
            verdict = "; ".join(run.failures) if run.failures else "ok"
            print(f"{run.bench} at b={run.fraction:g} ({run.seconds:.0f} s): {verdict}", flush=True)

    text = render(results, cells, time.monotonic() - started, revision)
    (root / report).write_text(text + "\n")
    failed = sum(bool(run.failures) for run in results.values())
    print(f"wrote {report}: {failed} of {len(results)} runs failed")
    return int(failed > 0)


if __name__ == "__main__":
    sys.exit(main())
