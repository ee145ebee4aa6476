import argparse
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from amrel.signoff_output import read_number, read_post

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("build/study")
REPORT = Path("doc/step_study.md")
RUNS_AT_ONCE = 5


@dataclasses.dataclass
class Case:
    bench: str
    corner: str
    conditions: tuple = ()
    samples: int = 0
    steps: tuple = ("0.4p", "0.8p", "1.6p")
    reason: str = ""

    @property
    def config(self):
        return "signoff/amrel_iq.toml" if self.bench.startswith("iq_") else "signoff/amrel.toml"

    @property
    def label(self):
        words = [f"{name}={value}" for name, value in self.conditions]
        if self.samples:
            words.append(f"samples={self.samples}")
        return ",".join(words) or "-"

    def folder(self, step):
        return RUNS / f"{self.bench}_{self.corner}_{re.sub('[=,]', '_', self.label)}_{step}"

    def command(self, step):
        command = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                   "--at", f"tstep={step}", "-j", "1", "--samples", str(self.samples)]
        for name, value in self.conditions:
            command += ["--at", f"{name}={value}"]
        return command + ["--out", str(self.folder(step))]


# Benches whose figures move by more than their tolerance from 0.8 to 0.4 ps are run at 0.2 ps too,
# so that 0.4 ps is itself judged against half of it.
FINE_STEPS = ("0.2p", "0.4p", "0.8p", "1.6p")

# Each bench at the condition where its tightest row has least margin.
CASES = [
    Case("conv", "slow", (("temp", 125),), steps=FINE_STEPS, reason="gain and core_gain"),
    Case("compress", "slow", (("temp", -40),), steps=FINE_STEPS, reason="compression"),
    Case("vce", "slow", (("temp", -40), ("vdd", 2.8)), reason="vce_2v8"),
    Case("spread", "typical", steps=FINE_STEPS, reason="gain_spread"),
    Case("iso", "fast", samples=4, steps=("0.4p", "0.8p", "1.6p", "3.2p"), reason="isolation, sample 4"),
    Case("noise", "typical", reason="noise_figure"),
    Case("model", "fast", steps=FINE_STEPS[:3], reason="model_agreement"),
    Case("stability", "fast", (("temp", -40),), steps=("5p", "10p", "20p"), reason="bias_loop"),
    Case("startup", "fast", (("temp", -40),), steps=("0.7p", "1.4p"), reason="startup"),
    Case("startup_noref", "fast", (("temp", 125), ("vdd", 2.8)), steps=("0.7p", "1.4p"),
         reason="startup_noref"),
    Case("startup_noref", "typical", (("temp", -40), ("vdd", 2.8)), steps=("0.7p", "1.4p"),
         reason="startup_noref, the settling check when cold"),
    Case("iq_conv", "fast", (("temp", -40),), reason="iq_phase_if"),
    Case("iq_lo", "fast", samples=2, steps=("0.2p",) + FINE_STEPS[1:] + ("3.2p",), reason="iq_phase, sample 2"),
    Case("iq_compress", "fast", (("temp", -40),), reason="iq_vce"),
    Case("iq_stability", "fast", (("temp", 125),), steps=("5p", "10p", "20p"), reason="iq_bias_loop"),
    Case("iq_startup", "slow", (("temp", -40),), steps=("0.7p", "1.4p"), reason="iq_startup"),
]

# How far a figure may move from half the step to the step. Figures not named here are shown
# beside the others and not judged.
TOLERANCES = [
    (re.compile(r"isolation_db"), 1.0, "dB"),
    (re.compile(r"nf_\w*db|noise\w*_db"), 0.05, "dB"),
    (re.compile(r"\w*_deg"), 0.1, "degree"),
    (re.compile(r"\w*(gain|change|amplitude|spread)\w*_db"), 0.02, "dB"),
    (re.compile(r"overshoot_pct"), 0.5, "%"),
    (re.compile(r"vce\w*_v"), 0.005, "V"),
]

PRINTED = re.compile(r"(?P<name>[a-z]\w*)\s*=\s*(?P<value>[-+0-9.eE]+)(\s|$)")


def tolerance(name):
    for pattern, value, unit in TOLERANCES:
        if pattern.fullmatch(name):
            return value, unit
    return None, ""


def step_value(text):
    return float(text.rstrip("p")) * 1e-12


def run_folders(folder):
    """The run folders of one signoff sim, one a sample."""
    spec = folder / "spec"
    return sorted(path for path in spec.glob("*/*") if path.is_dir()) if spec.is_dir() else []


def figures_of(run):
    """Figures printed by ngspice (run.log) and by the post step (post.log) of one run."""
    figures, failures = {}, []
    # a deck's run prints into run.log, a command bench (the model's) into command.log
    log = next((run / name for name in ("run.log", "command.log") if (run / name).is_file()), None)
    if log is None:
        return figures, [f"{run.name}: no run.log or command.log"]
    for line in log.read_text(errors="replace").splitlines():
        if (match := PRINTED.match(line.strip())) and (value := read_number(match["value"])) is not None:
            figures.setdefault(match["name"], value)
    if (run / "post.log").is_file():
        posted, failures = read_post(run / "post.log")
        figures.update(posted)
    if not figures:
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        failures.append(f"printed no figure; the last line of {log.name} is: {lines[-1] if lines else 'none'}")
    return figures, failures


def condition_of(run):
    """The run's condition and sample, from its folder name without the step: the same at every step."""
    return re.sub(r"_?tstep_[0-9.]+p", "", run.name)


def compare(case):
    """Rows of the table for each pair of neighbouring steps of a case."""
    rows, notes, failed = [], [], set()
    by_step = {}
    for step in case.steps:
        runs = run_folders(case.folder(step))
        if not runs:
            notes.append(f"{case.bench} at {step}: no run folder in {case.folder(step)}")
            continue
        by_step[step] = {}
        for run in runs:
            figures, failures = figures_of(run)
            notes += [f"{case.bench} at {step}, {run.name}: {failure}" for failure in failures]
            if failures:
                failed.add(step)
            by_step[step][condition_of(run)] = figures

    ordered = sorted(by_step, key=step_value)
    for fine, coarse in zip(ordered, ordered[1:]):
        if not math.isclose(step_value(coarse), 2 * step_value(fine), rel_tol=1e-6):
            continue
        for sample in sorted(set(by_step[fine]) & set(by_step[coarse])):
            half, whole = by_step[fine][sample], by_step[coarse][sample]
            for name in sorted(set(half) & set(whole)):
                limit, unit = tolerance(name)
                difference = whole[name] - half[name]
                holds = None if limit is None else abs(difference) < limit
                rows.append((case, sample, coarse, fine, name, whole[name], half[name], difference, limit, unit, holds))
            missing = set(half) ^ set(whole)
            if missing and half and whole:
                notes.append(f"{case.bench} {sample}: printed at one step only: {', '.join(sorted(missing))}")
    return rows, notes, failed


def largest_step(case, rows):
    """The largest step whose judged figures all hold against half that step, or None."""
    held = None
    for step in sorted({row[2] for row in rows}, key=step_value):
        judged = [row[10] for row in rows if row[2] == step and row[10] is not None]
        if judged and all(judged):
            held = step
        else:
            break
    return held


def undecided(case, rows, failed=()):
    """Why no step holds: the finest pair moved, a run failed, or it was not run."""
    finest = sorted(case.steps, key=step_value)
    if len(finest) > 1 and finest[1] in failed:
        return f"none: the run at {finest[1]} failed"
    compared = sorted({row[2] for row in rows}, key=step_value)
    if len(finest) < 2 or not compared or compared[0] != finest[1]:
        return f"not decided: {finest[0]} and {finest[1]} not both read" if len(finest) > 1 else "not decided"
    return f"none: {finest[1]} moves against {finest[0]}"


# The model bench is a command that runs these decks, each at its own tstep.
COMMAND_DECKS = {"model": ("bench/model/gm.spice", "bench/model/lo.spice", "bench/conv.spice")}
TSTEP = re.compile(r"^\.param\s+tstep\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)


def step_in_ci(case):
    """The default tstep of the case's decks, as CI runs them."""
    settings = tomllib.loads((ROOT / case.config).read_text())
    decks = [entry["deck"] for entry in settings.get("bench", []) if entry.get("name") == case.bench and "deck" in entry]
    decks = decks or list(COMMAND_DECKS.get(case.bench, ()))
    steps = []
    for deck in decks:
        match = TSTEP.search((ROOT / deck).read_text())
        steps.append(match[1] if match else f"no tstep in {deck}")
    return ", ".join(dict.fromkeys(steps)) or "no deck found"


def write_report(path):
    lines = [
        "This file is generated by `make step-study` with amrel/step_study.py and is not edited by hand.",
        "",
        "# Transient step study",
        "",
        "Each transient bench was run by `signoff sim` at the condition where its tightest row has least margin, "
        "at two to five steps, each twice the one before. ngspice takes no step longer than the step, which the decks "
        "read from the parameter tstep. The largest step that holds is the coarsest one whose figures, and those of "
        "every finer step run, hold against half that step; the step in CI is the deck's own value of tstep. A step holds when every judged figure that the bench prints moves by less "
        "than its tolerance against half that step: gain, compression, spread and amplitude 0.02 dB, phase 0.1 "
        "degree, isolation 1 dB, overshoot 0.5 percentage points, VCE 5 mV, noise 0.05 dB. Other figures are "
        "shown and not judged. Every run has the drawn core extracted and the other blocks as schematic netlists, "
        "with the kit's models. Run folders are build/study/BENCH_CORNER_CONDITIONS_STEP.",
        "",
        "## Steps",
        "",
        "| Bench | Corner | Conditions | Tightest row | Largest step that holds | Step in CI |",
        "|---|---|---|---|---|---|",
    ]
    details, all_notes = [], []
    for case in CASES:
        rows, notes, failed = compare(case)
        all_notes += notes
        held = largest_step(case, rows)
        unheld = undecided(case, rows, failed)
        lines.append(f"| {case.bench} | {case.corner} | {case.label} | {case.reason} | "
                     f"{held or unheld} | {step_in_ci(case)} |")
        details += rows

    lines += ["", "## Figures", "",
              "| Bench | Run | Step | Half step | Figure | At the step | At half the step | Difference | Tolerance | Holds |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for case, sample, coarse, fine, name, whole, half, difference, limit, unit, holds in details:
        verdict = "not judged" if holds is None else ("yes" if holds else "no")
        bound = "" if limit is None else f"{limit:g} {unit}".strip()
        lines.append(f"| {case.bench} | {sample} | {coarse} | {fine} | {name} | {whole:.6g} | {half:.6g} | "
                     f"{difference:+.3g} | {bound} | {verdict} |")
    if all_notes:
        lines += ["", "## Runs not read", ""] + [f"- {note}" for note in all_notes]
    Path(path).write_text("\n".join(lines) + "\n")


# Benches by their CPU time a run in CI, longest first, so that the longest runs start first.
LONGEST_FIRST = ["iq_startup", "startup", "iq_compress", "spread", "model", "noise", "compress", "iq_conv",
                 "conv", "startup_noref", "vce", "iq_lo", "iso", "iq_stability", "stability"]


def run_cases(cases, missing=False):
    commands = [(case, step) for case in cases for step in case.steps
                if not (missing and case.folder(step).is_dir())]
    commands.sort(key=lambda item: (LONGEST_FIRST.index(item[0].bench), step_value(item[1])))

    def one(item):
        case, step = item
        folder = case.folder(step)
        folder.parent.mkdir(parents=True, exist_ok=True)
        with open(folder.parent / f"{folder.name}.log", "w") as log:
            return subprocess.run(case.command(step), cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode

    with concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        return list(pool.map(one, commands))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.step_study")
    parser.add_argument("--report-only", action="store_true", help="write the report from the run folders that exist")
    parser.add_argument("--missing", action="store_true", help="run only the steps that have no run folder yet")
    arguments = parser.parse_args(argv)
    if not arguments.report_only:
        run_cases(CASES, arguments.missing)
    write_report(ROOT / REPORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
