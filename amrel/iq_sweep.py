import argparse
import dataclasses
import os
import re
import statistics
import sys
from pathlib import Path

from amrel.bleed_sweep import SweepError, read_cells
from amrel.crossings import CrossingsError, describe_netlists, join_words, revision_words, with_includes
from amrel.curves import figure, relative, run_status, save
from amrel.signoff_output import Printed, exit_failure, read_lines, read_post, same_number

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/amrel_iq.toml")
BENCH = "iq_lo"
RUN = Path("build/signoff/iq-sweep")
DOC = Path("doc/iq_sweep.md")
CURVES = Path("doc/curves")
COMMAND = "make iq-sweep"

CORNERS = ("typical", "slow", "fast")
LO_HZ = (56.9e9, 59.9e9, 63.9e9)
IF_HZ = 100e6
SAMPLES = 8
SWEEP = (f"signoff sim {CONFIG.as_posix()} {BENCH} --corner {','.join(CORNERS)} --samples {SAMPLES} "
         f"--at flo={','.join(f'{hz / 1e9:g}e9' for hz in LO_HZ)} -j 3 --out {RUN.as_posix()}")

QUADRATURE_PLOT = "iq_sweep_quadrature.png"
REJECTION_PLOT = "iq_sweep_image_rejection.png"
CORNER_OFFSET_GHZ = 0.2

# signoff names a run's folder after its corner, its changes and its sample
FOLDER = re.compile(r"(?P<corner>[a-z]\w*?)_flo_(?P<lo>[^_]+)(?:_sample_(?P<sample>\d+))?")


@dataclasses.dataclass(frozen=True)
class Figure:
    name: str
    judged: str
    heading: str
    digits: int
    signed: bool


FIGURES = [
    Figure("phase_departure_deg", "phase_error_deg", "Phase departure (deg)", 2, True),
    Figure("amplitude_imbalance_db", "amplitude_error_db", "Amplitude imbalance (dB)", 3, True),
    Figure("image_rejection_db", "image_rejection_db", "Image rejection (dB)", 1, False),
    Figure("limiter_input_min_v", "limiter_input_min_v", "Limiter input (V)", 3, False),
]


@dataclasses.dataclass
class Limit:
    minimum: float
    maximum: float
    unit: str
    rows: list

    def meets(self, figure, value):
        size = abs(value) if figure.signed else value
        if self.maximum is not None:
            return size <= self.maximum
        return size >= self.minimum

    def worst(self, figure, values):
        size = (lambda pair: abs(pair[1])) if figure.signed else (lambda pair: pair[1])
        return max(values, key=size) if self.maximum is not None else min(values, key=size)

    @property
    def words(self):
        unit = "degrees" if self.unit == "degree" else self.unit
        if self.maximum is not None:
            return f"at most {self.maximum:g} {unit}"
        return f"at least {self.minimum:g} {unit}"


@dataclasses.dataclass
class Run:
    corner: str
    lo_hz: float
    sample: int = None
    folder: Path = None
    figures: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)

    @property
    def rf_ghz(self):
        return (self.lo_hz + IF_HZ) / 1e9

    @property
    def where(self):
        return f"sample {self.sample}" if self.sample else "without mismatch"

    @property
    def title(self):
        return f"{self.corner}, {self.rf_ghz:g} GHz RF, {self.where}"


@dataclasses.dataclass
class Worst:
    run: Run = None
    value: float = None
    met: bool = False
    unread: int = 0
    runs: int = 0

    @property
    def status(self):
        if self.run is None:
            return "no run gave a figure"
        if not self.met:
            return "missed"
        if self.unread:
            return f"not judged, {self.unread} of {self.runs} runs gave no figure"
        return "met"


@dataclasses.dataclass
class Output:
    log: Path
    status: str = None
    netlists: str = None
    verdicts: dict = dataclasses.field(default_factory=dict)
    failures: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Sweep:
    folder: Path
    runs: list
    strays: list
    limits: dict
    corners: dict
    post: str
    cells: list
    output: Output
    revision: str = ""

    @property
    def bench(self):
        return self.folder / "spec" / BENCH

    @property
    def failed(self):
        return [run for run in self.runs if run.failures]


# CONFIGURATION

def read_config(root, config):
    try:
        parts = with_includes(root / config, root)
    except CrossingsError as error:
        raise SweepError(str(error)) from None
    rows = [entry for part in parts for entry in part.get("spec", [])]
    corners = {entry.get("name"): entry for part in parts for entry in part.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SweepError(f"{config} and its includes have no corner {join_words(missing)}")
    for name in CORNERS:
        if any(key not in corners[name] for key in ("process", "vdd", "temp")):
            raise SweepError(f"the corner {name} of {config} needs its process, vdd and temp")
    posts = [entry.get("post") for part in parts for entry in part.get("bench", []) if entry.get("name") == BENCH]
    if len(posts) != 1:
        raise SweepError(f"{config} has {len(posts)} benches named {BENCH}")

    limits = {}
    for item in FIGURES:
        chosen = [row for row in rows if row.get("figure") == f"{BENCH}.{item.judged}" and not row.get("stretch")]
        bounds = {(row.get("min"), row.get("max"), row.get("unit", "")) for row in chosen}
        if len(bounds) != 1:
            raise SweepError(f"{config} holds {len(bounds)} different limits on {BENCH}.{item.judged}, not one")
        minimum, maximum, unit = bounds.pop()
        if (minimum is None) == (maximum is None):
            raise SweepError(f"the rows on {BENCH}.{item.judged} need a min or a max, not both or neither")
        limits[item.name] = Limit(minimum, maximum, unit, [row["name"] for row in chosen])
    return limits, corners, posts[0]


def corner_words(entry):
    return f"{entry['name']} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C)"


# RUN FOLDERS

def condition_of(name):
    match = FOLDER.fullmatch(name)
    if not match or match["corner"] not in CORNERS:
        return None
    lo = [hz for hz in LO_HZ if same_number(match["lo"], hz)]
    if not lo:
        return None
    sample = int(match["sample"]) if match["sample"] else None
    if sample is not None and not 1 <= sample <= SAMPLES:
        return None
    return match["corner"], lo[0], sample


def read_run(run):
    post = run.folder / "post.log"
    if not post.exists():
        run.failures.append("the folder holds no post.log, so the deck failed or signoff voided the run (see its run.log)")
        return run
    figures, failures = read_post(post)
    if failures:
        run.failures += failures
        return run
    if not figures:
        run.failures.append("the post step printed no figure")
        return run
    run.figures = figures
    run.failures += [f"printed no {item.name}" for item in FIGURES if item.name not in figures]
    return run


def read_sweep(run_folder):
    bench = Path(run_folder) / "spec" / BENCH
    found, strays = {}, []
    if bench.is_dir():
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            key = condition_of(folder.name)
            if key is None or key in found:
                strays.append(folder.name)
            else:
                found[key] = folder

    runs = []
    for corner in CORNERS:
        for lo in LO_HZ:
            for sample in (None, *range(1, SAMPLES + 1)):
                run = Run(corner, lo, sample, found.get((corner, lo, sample)))
                if run.folder is None:
                    run.failures.append("no run folder")
                    runs.append(run)
                else:
                    runs.append(read_run(run))
    return runs, strays


# JUDGEMENT

def worst_values(runs, limits):
    table = {}
    for corner in CORNERS:
        for lo in LO_HZ:
            members = [run for run in runs if (run.corner, run.lo_hz) == (corner, lo)]
            for item in FIGURES:
                values = [(run, run.figures[item.name]) for run in members if item.name in run.figures]
                worst = Worst(unread=len(members) - len(values), runs=len(members))
                if values:
                    worst.run, worst.value = limits[item.name].worst(item, values)
                    worst.met = limits[item.name].meets(item, worst.value)
                table[(corner, lo, item.name)] = worst
    return table


def number(item, value):
    return f"{value:+.{item.digits}f}" if item.signed else f"{value:.{item.digits}f}"


def cell(run, item, limit):
    if run.folder is None:
        return "no run"
    if item.name not in run.figures:
        return "not printed" if run.figures else "failed"
    value = run.figures[item.name]
    return number(item, value) + ("" if limit.meets(item, value) else ", missed")


# PLOTS

def points(runs, corner, item):
    samples, plain, means = [], [], []
    for lo in LO_HZ:
        members = [run for run in runs if (run.corner, run.lo_hz) == (corner, lo) and item.name in run.figures]
        x = (lo + IF_HZ) / 1e9 + (CORNERS.index(corner) - 1) * CORNER_OFFSET_GHZ
        values = [run.figures[item.name] for run in members if run.sample]
        samples += [(x, value) for value in values]
        plain += [(x, run.figures[item.name]) for run in members if not run.sample]
        if values:
            means.append((x, statistics.fmean(values)))
    return samples, plain, means


def draw(axes, runs, item, limit):
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        samples, plain, means = points(runs, corner, item)
        axes.plot([x for x, _ in samples], [y for _, y in samples], ".", color=colour)
        axes.plot([x for x, _ in plain], [y for _, y in plain], "s", color=colour, fillstyle="none", markersize=8)
        axes.plot([x for x, _ in means], [y for _, y in means], "-", marker="_", markersize=14,
                  color=colour, label=corner)
    edge = limit.maximum if limit.maximum is not None else limit.minimum
    for level in [edge, -edge] if item.signed else [edge]:
        axes.axhline(level, color="grey", linestyle="--", linewidth=1)
    axes.set_ylabel(item.heading)
    axes.set_xticks([(lo + IF_HZ) / 1e9 for lo in LO_HZ])


def plot(runs, limits, items, path):
    pyplot, fig, axes = figure(panels=len(items))
    stacked = axes if len(items) > 1 else [axes]
    for one, item in zip(stacked, items):
        draw(one, runs, item, limits[item.name])
    stacked[0].legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(CORNERS), frameon=False)
    stacked[-1].set_xlabel("RF frequency (GHz)")
    save(pyplot, fig, path)


def plots(runs, limits, curves):
    curves.mkdir(parents=True, exist_ok=True)
    drawn = [run for run in runs if run.figures]
    plotted = {QUADRATURE_PLOT: FIGURES[:2], REJECTION_PLOT: FIGURES[2:3]}
    for name, items in plotted.items():
        if drawn:
            plot(drawn, limits, items, curves / name)
        else:
            (curves / name).unlink(missing_ok=True)
    return bool(drawn)


# DOCUMENT

def render(sweep, drawn, image):
    runs, limits, output = sweep.runs, sweep.limits, sweep.output
    worst = worst_values(runs, limits)
    judged = {(corner, lo): all(worst[(corner, lo, item.name)].status == "met" for item in FIGURES)
              for corner in CORNERS for lo in LO_HZ}
    source = describe_netlists(output.netlists, sweep.cells) if output.netlists else None

    lines = [
        f"This file is generated by `{COMMAND}` with amrel/iq_sweep.py and is not edited by hand.",
        "",
        "# AMREL quadrature pair across the band, corners and mismatch",
        "",
        f"The bench {BENCH} of the pair's sign-off configuration ({CONFIG.as_posix()}) runs the whole pair "
        "with the RF source at rest and reads the I and Q LO at both cores' quad bases and at the limiter "
        f"inputs. Its post step is `{sweep.post}`. The sign-off holds these figures at 59.9 GHz LO over "
        f"{SAMPLES} fixed-seed mismatch samples and at the band edges without mismatch. This sweep runs "
        f"every combination of LO frequency ({join_words(f'{hz / 1e9:g}' for hz in LO_HZ)} GHz, the RF "
        f"{IF_HZ / 1e6:g} MHz above) and corner, "
        f"{join_words(corner_words(sweep.corners[name]) for name in CORNERS)}, each over the same "
        f"{SAMPLES} samples.",
        "",
        "The rows without samples add one run without mismatch at each corner and frequency, so the sweep "
        f"holds {len(runs)} runs. Every run counts towards the worst values.",
        "",
        "The phase departure is the magnitude of the I to Q phase difference less 90 degrees, and the "
        "amplitude imbalance is 20 log10 of the I amplitude over the Q amplitude. Both are signed, and their "
        "magnitudes are judged. The image rejection is that of an ideal 90 degree combination of the two "
        "paths, and the limiter input is the peak differential LO at the weaker limiter input. The limits "
        "are those of the specification's rows:",
        "",
        *[f"- {item.heading.rsplit(' (', 1)[0]}: {limits[item.name].words} "
          f"({', '.join(limits[item.name].rows)})" for item in FIGURES],
        "",
        f"The figures come from {source}." if source
        else "The sign-off output does not say which netlists were simulated.",
        "",
        f"{len(sweep.failed)} of the {len(runs)} runs failed or left a figure out. At {sum(judged.values())} "
        f"of the {len(judged)} corners and frequencies every run gave every figure and the worst of each "
        "met its limit.",
        "",
    ]

    # worst values
    lines += [
        "## Worst values",
        "",
        "The worst value of each figure over the runs at each corner and frequency, with the run that "
        "gave it. A figure that a run did not give leaves the condition not judged, whatever the other "
        "runs gave.",
        "",
        "| Corner | RF (GHz) | " + " | ".join(item.heading for item in FIGURES) + " |",
        "|---|---|" + "---|" * len(FIGURES),
    ]
    for corner in CORNERS:
        for lo in LO_HZ:
            cells = []
            for item in FIGURES:
                entry = worst[(corner, lo, item.name)]
                shown = f"{number(item, entry.value)} ({entry.run.where}), " if entry.run else ""
                cells.append(shown + entry.status)
            lines.append(f"| {corner} | {(lo + IF_HZ) / 1e9:g} | " + " | ".join(cells) + " |")
    lines.append("")

    # plots
    lines += ["## Plots", ""]
    if drawn:
        lines += [
            f"![Phase departure and amplitude imbalance against RF frequency]({image}/{QUADRATURE_PLOT})",
            "",
            f"![Image rejection against RF frequency]({image}/{REJECTION_PLOT})",
            "",
            "Each dot is one mismatch sample, the line joins the samples' means, and the open square is "
            "the run without mismatch. The corners sit side by side at each frequency, and the dashed "
            f"lines are the limits. The points are those of the runs in {relative(sweep.bench)}."
            + (" A run that failed has no point, and one that left a figure out has no point for that figure."
               if sweep.failed else ""),
            "",
        ]
    else:
        lines += ["No plot was drawn, because no run gave a figure.", ""]

    # failures
    lines += ["## Failures", ""]
    if sweep.failed or sweep.strays or output.failures:
        lines += [f"- {run.title}: {'; '.join(run.failures)}" for run in sweep.failed]
        lines += [f"- The folder {name} in {relative(sweep.bench)} is of no run of the sweep, so it was not read."
                  for name in sweep.strays]
        lines += [f"- {failure}" for failure in output.failures]
    else:
        lines.append(f"None. Each of the {len(runs)} runs printed every figure of the tables.")
    lines.append("")

    # every run
    lines += [
        "## Runs",
        "",
        f"Each run's folder is in {relative(sweep.bench)}. A run that failed shows failed in every column, "
        "and one whose post step left a figure out shows not printed in that column. Neither counts as met.",
        "",
        "| Corner | RF (GHz) | Sample | " + " | ".join(item.heading for item in FIGURES) + " | Folder |",
        "|---|---|---|" + "---|" * len(FIGURES) + "---|",
    ]
    for run in runs:
        cells = [cell(run, item, limits[item.name]) for item in FIGURES]
        folder = run.folder.name if run.folder else "none"
        lines.append(f"| {run.corner} | {run.rf_ghz:g} | {run.sample or 'none'} | " + " | ".join(cells)
                     + f" | {folder} |")
    lines.append("")

    # the sweep
    code = "was not kept" if output.status is None else f"was {output.status}"
    lines += [
        "## Sweep",
        "",
        f"`{COMMAND}` runs the sweep and then writes this page:",
        "",
        f"    {SWEEP}",
        "    python3 -m amrel.iq_sweep",
        "",
        f"The output of signoff sim is kept in {relative(output.log)}, and its exit status {code}."
        + (f" The page was written{sweep.revision.removeprefix(',')}." if sweep.revision else ""),
    ]
    if output.verdicts:
        lines += ["", "signoff judged its rows over the whole sweep as follows:", ""]
        lines += [f"- {name}, {verdict}: {words}" for name, (verdict, words) in output.verdicts.items()]
    lines.append("")
    return "\n".join(lines)


def read_output(folder, runs):
    output = Output(Path(str(folder).rstrip("/") + ".log"), run_status(folder))
    if output.log.exists():
        printed, _ = read_lines(output.log.read_text(errors="replace"), lambda match: match["bench"] == BENCH)
        output.netlists, output.verdicts, output.failures = printed.netlists, printed.verdicts, printed.failures
        if printed.netlists is None:
            output.failures.append("signoff sim named no netlists for the sweep")
    else:
        printed = Printed()
        output.failures.append(f"there is no output of signoff sim in {relative(output.log)}")

    # exit status
    printed.broken = any(run.failures for run in runs)
    if output.status is None:
        output.failures.append("no exit status of signoff sim was kept")
    elif not re.fullmatch(r"-?\d+", output.status):
        output.failures.append(f"the kept exit status of signoff sim, {output.status!r}, is not a number")
    elif failure := exit_failure(int(output.status), printed):
        output.failures.append(failure)
    return output


def write(root, folder, doc, curves, config=CONFIG):
    limits, corners, post = read_config(root, config)
    runs, strays = read_sweep(folder)
    sweep = Sweep(folder, runs, strays, limits, corners, post, read_cells(config, root),
                  read_output(folder, runs), revision_words(root))
    drawn = plots(runs, limits, curves)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(render(sweep, drawn, Path(os.path.relpath(curves, doc.parent)).as_posix()))
    return sweep


# MAIN

def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.iq_sweep")
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--curves", type=Path, default=CURVES)
    arguments = parser.parse_args(argv)
    doc = (root / arguments.doc).resolve()
    try:
        sweep = write(root, (root / arguments.run).resolve(), doc, (root / arguments.curves).resolve())
    except SweepError as error:
        print(f"amrel.iq_sweep: error: {error}", file=sys.stderr)
        return 1

    missed = [key for key, entry in worst_values(sweep.runs, sweep.limits).items() if entry.run and not entry.met]
    for failure in sweep.output.failures:
        print(f"amrel.iq_sweep: error: {failure}", file=sys.stderr)
    print(f"wrote {relative(doc)}: {len(sweep.failed)} of {len(sweep.runs)} runs failed or left a figure out, "
          f"{len(sweep.strays)} folders were of no run, and {len(missed)} worst values missed their limits")
    return int(bool(sweep.failed or sweep.strays or sweep.output.failures or missed))


if __name__ == "__main__":
    sys.exit(main())
