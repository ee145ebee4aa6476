import concurrent.futures
import dataclasses
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from amrel.signoff_output import exit_failure, read_printed

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/crossings/amrel_crossings.toml")
REPORT = Path("doc/crossings.md")
RUNS = Path("build/crossings")
BENCHES = ["conv", "compress", "bias", "startup", "stability"]
RUNS_AT_ONCE = 3


class CrossingsError(ValueError):
    pass


@dataclasses.dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = ""
    cap: str = ""
    hbt: str = ""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: list = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[-1]

    @property
    def everywhere(self):
        return self.corners is None

    @property
    def limit(self):
        unit = self.unit if self.unit in ("", "%") else f" {self.unit}"
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        return "no limit"


@dataclasses.dataclass
class Setup:
    crossings: list
    benches: list
    rows: list
    cells: list


@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlists: str = None
    failures: list = dataclasses.field(default_factory=list)
    missed: set = dataclasses.field(default_factory=set)


# CONFIGURATION

def read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None


def with_includes(path, root, seen=None):
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    settings = read_toml(path)
    included = settings.get("include", [])
    parts = [settings]
    for other in [included] if isinstance(included, str) else included:
        parts += with_includes(root / other, root, seen)
    return parts


def read_setup(config, root=ROOT):
    parts = with_includes(root / config, root)

    # Only the corners of the crossings file itself are crossings.
    crossings = []
    for entry in parts[0].get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CrossingsError(f"{config}: a corner has no {', '.join(missing)}")
        known = {field.name for field in dataclasses.fields(Crossing)}
        crossings.append(Crossing(**{key: value for key, value in entry.items() if key in known}))
    if not crossings:
        raise CrossingsError(f"{config} defines no corner to run")

    # included files first, so that the specification's rows lead
    benches, rows, cells = [], [], []
    for settings in reversed(parts):
        benches += [entry["name"] for entry in settings.get("bench", []) if "name" in entry]
        cells += settings.get("library", {}).get("cells", [])
        for entry in settings.get("spec", []):
            if "name" not in entry or "." not in entry.get("figure", ""):
                raise CrossingsError(f"a [[spec]] row of {config} or its includes has no name or BENCH.NAME figure")
            known = {field.name for field in dataclasses.fields(Row)}
            rows.append(Row(**{key: value for key, value in entry.items() if key in known}))
    return Setup(crossings, benches, rows, cells)


# RUNS

def command_for(crossing, bench, config, runs):
    # Rows sweep temperature and supply through their own at, which would move a run off
    # its crossing, so both are pinned to the crossing's values. Mismatch rows would add
    # sampled runs, and a crossing is one nominal run.
    return ["signoff", "sim", str(config), bench, "--corner", crossing.name,
            "--at", f"temp={crossing.temp:g}", "--at", f"vdd={crossing.vdd:g}",
            "--samples", "0", "-j", "1", "--out", str(runs / crossing.name / bench)]


def simulate(crossing, bench, setup, config, runs, root=ROOT):
    command = command_for(crossing, bench, config, runs)
    (root / runs / crossing.name).mkdir(parents=True, exist_ok=True)
    try:
        finished = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace")
    except OSError as error:
        run = Run(crossing, bench)
        run.failures.append(f"signoff could not be started: {error.strerror}")
        return run
    (root / runs / crossing.name / f"{bench}.log").write_text(" ".join(command) + "\n" + finished.stdout)
    return read_run(finished.stdout, finished.returncode, crossing, bench, setup.rows)


def read_run(text, returncode, crossing, bench, rows):
    printed = read_printed(text, bench, crossing.name, {"temp": crossing.temp, "vdd": crossing.vdd})
    run = Run(crossing, bench, printed.figures, printed.verdicts, printed.netlists, printed.failures)

    # figures and the verdicts of the rows that hold at every corner
    for row in rows:
        if row.bench != bench or printed.broken:
            continue
        if row.quantity not in run.figures:
            run.failures.append(f"printed no {row.quantity}")
        if not row.everywhere:
            continue
        if row.name not in run.verdicts:
            run.failures.append(f"signoff printed no verdict for row {row.name}")
            continue
        status, words = run.verdicts[row.name]
        if status.startswith("met") or row.stretch:
            continue
        run.missed.add(row.quantity)
        if status.startswith("missed"):
            run.failures.append(f"{row.quantity} missed the specification's {row.limit} (row {row.name}): {words}")
        else:
            run.failures.append(f"row {row.name} {status}: {words}")

    if failure := exit_failure(returncode, printed):
        run.failures.append(failure)
    return run


# REPORT

def describe_netlists(netlists, cells):
    if netlists is None:
        return None
    if not netlists.startswith("Schematic of "):
        return f"{netlists.lower()} of {join_words(cells)} (layout or netlist keys of signoff/amrel.toml)"
    schematic = netlists.removeprefix("Schematic of ").split(", ")
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return f"the schematic netlists of {join_words(schematic)} (no layout is extracted yet)"
    return f"the extracted layout of {join_words(extracted)}, with the schematic netlists of {join_words(schematic)}"


def join_words(words):
    words = list(words)
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def mark_absent(bench_runs):
    printed = []
    for run in bench_runs:
        printed += [name for name in run.figures if name not in printed]
    for run in bench_runs:
        if run.figures:
            absent = [name for name in printed if name not in run.figures and f"printed no {name}" not in run.failures]
            run.failures += [f"printed no {name}, which the other crossings printed" for name in absent]


def figure_order(bench, runs, rows):
    names = []
    for run in runs:
        names += [name for name in run.figures if name not in names]
    names += [row.quantity for row in rows if row.bench == bench and row.quantity not in names]
    return names


def limit_words(bench, quantity, rows):
    groups = {}
    for row in sorted(rows, key=lambda row: not row.everywhere):
        if row.figure != f"{bench}.{quantity}":
            continue
        words = row.limit
        if not row.everywhere:
            words += f", {join_words(row.corners)} only"
        if row.stretch:
            words += ", stretch"
        groups.setdefault(words, []).append(row.name)
    return "; ".join(f"{words} ({', '.join(names)})" for words, names in groups.items())


def cell(run, quantity):
    if quantity not in run.figures:
        return "not printed" if run.figures else "failed"
    value = run.figures[quantity]
    if value is None:
        return "none"
    text = f"{value:.5g}"
    return f"{text}, missed" if quantity in run.missed else text


def render(setup, results, not_run, elapsed_s, revision):
    runs = [run for bench_runs in results.values() for run in bench_runs]
    failed = [run for run in runs if run.failures]
    sources = {}
    for run in runs:
        sources.setdefault(describe_netlists(run.netlists, setup.cells), []).append(run)

    lines = [
        "This file is generated by `make crossings` with amrel/crossings.py and is not edited by hand.",
        "",
        "# AMREL at the crossings of the specification's ranges",
        "",
        "The sign-off corners keep process, passives and supply together (slow with wcs passives at 2.3 V, "
        "fast with bcs passives at 2.7 V) and sweep temperature. The short benches run once, outside CI, at "
        "the other crossings that the specification's ranges allow. The crossings are the corners of "
        f"{CONFIG.as_posix()}, and every bench and row comes from signoff/amrel.toml. Each run holds temperature and supply at "
        "its crossing's values. A limit is judged where the specification's row holds at every corner, and a "
        "row that the specification sets at fewer corners is shown beside its figure but not judged.",
        "",
    ]

    # source of the figures
    known = {source: members for source, members in sources.items() if source}
    if len(known) == 1:
        lines.append(f"Every figure comes from {next(iter(known))} with the kit's models.")
    elif known:
        lines += ["The figures come from these netlists, with the kit's models:", ""]
        for source, members in known.items():
            lines.append(f"- {source}: " + ", ".join(f"{run.bench} at {run.crossing.name}" for run in members))
    if None in sources:
        lines += ["", f"{len(sources[None])} runs did not name their netlists, and each is listed as a failure."]
    lines += [
        "",
        f"The {len(runs)} runs took {elapsed_s / 60:.1f} minutes, {RUNS_AT_ONCE} at a time with one ngspice "
        f"thread each{revision}. Each run's command and output are kept in "
        f"{RUNS.as_posix()}/CROSSING/BENCH.log.",
        "",
    ]

    # crossings
    lines += ["## Crossings", "",
              "| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | HBT |",
              "|---|---|---|---|---|---|---|"]
    for crossing in setup.crossings:
        passives = [value or "kit default" for value in (crossing.res, crossing.cap, crossing.hbt)]
        lines.append(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | "
                     + " | ".join(passives) + " |")
    lines.append("")

    # failures
    lines += ["## Failures", ""]
    if failed:
        lines += [f"{len(failed)} of the {len(runs)} runs failed:", ""]
        lines += [f"- {run.bench} at {run.crossing.name}: {text}" for run in failed for text in run.failures]
    else:
        lines.append(f"None of the {len(runs)} runs failed. Each printed its figures, and every figure "
                     "with a limit at every corner met it.")
    if not_run:
        lines += ["", f"Not run, since signoff/amrel.toml has no bench of that name yet: {join_words(not_run)}."]
    lines.append("")

    # one table a bench
    for bench, bench_runs in results.items():
        lines += [f"## {bench}", "",
                  "| Figure | Limit | " + " | ".join(run.crossing.name for run in bench_runs) + " |",
                  "|---|---|" + "---|" * len(bench_runs)]
        for quantity in figure_order(bench, bench_runs, setup.rows):
            values = " | ".join(cell(run, quantity) for run in bench_runs)
            lines.append(f"| {quantity} | {limit_words(bench, quantity, setup.rows) or 'no row'} | {values} |")
        lines.append("")
    return "\n".join(lines)


def revision_words(root):
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return ""
    commit = found.stdout.strip()
    if commit.endswith("-dirty"):
        return f", from commit {commit.removesuffix('-dirty')} with uncommitted changes"
    return f", from commit {commit}"


# MAIN

def main(root=ROOT, config=CONFIG, report=REPORT, runs=RUNS, benches=BENCHES):
    started = time.monotonic()
    try:
        setup = read_setup(config, root)
    except CrossingsError as error:
        print(f"amrel.crossings: error: {error}", file=sys.stderr)
        return 1
    chosen = [bench for bench in benches if bench in setup.benches]
    not_run = [bench for bench in benches if bench not in setup.benches]
    if not chosen:
        print(f"amrel.crossings: error: {config} has none of the benches {', '.join(benches)}", file=sys.stderr)
        return 1

    revision = revision_words(root)
    results = {bench: [] for bench in chosen}
    with concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        futures = {pool.submit(simulate, crossing, bench, setup, config, runs, root): (bench, index)
                   for bench in chosen for index, crossing in enumerate(setup.crossings)}
        finished = {}
        for future in concurrent.futures.as_completed(futures):
            run = future.result()
            finished[futures[future]] = run
            verdict = "; ".join(run.failures) if run.failures else "ok"
            print(f"{run.bench} at {run.crossing.name}: {verdict}", flush=True)
    for bench in chosen:
        results[bench] = [finished[(bench, index)] for index in range(len(setup.crossings))]
        mark_absent(results[bench])

    text = render(setup, results, not_run, time.monotonic() - started, revision)
    (root / report).write_text(text + "\n")
    failed = sum(bool(run.failures) for bench_runs in results.values() for run in bench_runs)
    print(f"wrote {report}: {failed} of {len(chosen) * len(setup.crossings)} runs failed"
          + f"; not run: {', '.join(not_run)}" * bool(not_run))
    return int(failed > 0)


if __name__ == "__main__":
    sys.exit(main())
