import dataclasses
import math
import re
from pathlib import Path

NAME = r"\w[\w.+-]*"
SUMMARY = re.compile(
    rf"(?P<bench>\w[\w-]*) (?P<corner>{NAME})(?P<changes>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<body>.*)")
ROW_LINE = re.compile(rf"row (?P<name>{NAME}), (?P<status>[^:]+): (?P<text>.*)")
NETLISTS_LINE = re.compile(r"Not a sign-off\. (?P<netlists>.*?); runs in \S+")
FIGURE = re.compile(rf"(?P<name>{NAME})=(?P<value>\S+)")
TRUNCATED = re.compile(r"(?P<shown>.*) and (?P<more>\d+) more")
NO_FIGURE = "no line 'name = number' was printed"
RANGE = ".."
POST_FIGURE = re.compile(rf"(?P<name>{NAME}) = (?P<value>\S+)")
POST_WORDS = re.compile(r"(?!error:|warning:)[a-z][a-z0-9_]*: \S+")
POST_ERROR = re.compile(r"amrel\.measure [\w-]+: error: (?P<message>.*)")


@dataclasses.dataclass
class Printed:
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    netlists: str = None
    failures: list = dataclasses.field(default_factory=list)
    broken: bool = True


def read_printed(text, bench, corner, pinned, ranges=False):
    """What `signoff sim` printed for one run of bench at corner.

    pinned maps each key that the run must show among its changes to its value. With ranges,
    a figure printed as a range (lp=1.99..2.32, a measure repeated in a loop) is no failure and
    is left out of the figures.
    """
    printed, summaries = read_lines(
        text, lambda match: match["bench"] == bench and match["corner"] == corner and not match["mismatch"])

    # the one run asked for
    if not summaries:
        printed.failures.append("signoff printed no result for the run")
    elif len(summaries) > 1:
        printed.failures.append(f"signoff printed {len(summaries)} results where one run was asked for")
    else:
        summary = summaries[0]
        changes = dict(word.split("=", 1) for word in summary["changes"].split())
        for key, wanted in pinned.items():
            if not same_number(changes.get(key), wanted):
                printed.failures.append(
                    f"the run was at {key}={changes.get(key, 'the row default')}, not {wanted:g}")
        printed.broken = not read_figures(summary["body"], printed, ranges)
    return printed


def read_lines(text, wanted):
    """The verdicts, netlists and failures that `signoff sim` printed, and the run summaries that wanted accepts.

    Any other line is a failure, and so is a summary that wanted refuses.
    """
    printed = Printed()
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("SIGNOFF ERROR:"):
            printed.failures.append(f"signoff stopped: {line.removeprefix('SIGNOFF ERROR:').strip()}")
        elif match := ROW_LINE.fullmatch(line):
            printed.verdicts[match["name"]] = (match["status"].strip(), match["text"].strip())
        elif match := NETLISTS_LINE.fullmatch(line):
            printed.netlists = match["netlists"]
        elif (match := SUMMARY.fullmatch(line)) and wanted(match):
            summaries.append(match)
        else:
            printed.failures.append(f"signoff printed a line that was not read: {line!r}")
    return printed, summaries


def read_figures(body, printed, ranges=False):
    if body == NO_FIGURE:
        printed.failures.append("the bench printed no figure")
        return False
    truncated = TRUNCATED.fullmatch(body)
    pieces = (truncated["shown"] if truncated else body).split(", ")
    if not all(FIGURE.fullmatch(piece) for piece in pieces):
        printed.failures.append(f"the run failed: {body}")
        return False
    if truncated:
        printed.failures.append(f"signoff left {truncated['more']} figures out of its line, so they were not read")

    for piece in pieces:
        match = FIGURE.fullmatch(piece)
        value = read_number(match["value"])
        if value is None and ranges and is_range(match["value"]):
            continue
        if value is None:
            printed.failures.append(f"{match['name']} was printed as {match['value']!r}, not as a number")
        printed.figures[match["name"]] = value
    return True


def read_post(path):
    """The figures in a run's post.log, and what kept them from being read.

    The log holds the post step's output as signoff kept it: a line 'name = number' for each
    figure, or the measurement's error. A line 'name: word' names a column and is no figure.
    """
    figures, failures = {}, []
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        return figures, [f"cannot read {path.name}: {error.strerror}"]

    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or POST_WORDS.fullmatch(line):
            continue
        if match := POST_ERROR.fullmatch(line):
            failures.append(f"the post step failed: {match['message']}")
        elif not (match := POST_FIGURE.fullmatch(line)):
            failures.append(f"{path.name} line {number} was not read: {line!r}")
        elif (value := read_number(match["value"])) is None:
            failures.append(f"{path.name} line {number} gives {match['name']} as {match['value']!r}, not as a number")
        elif match["name"] in figures:
            failures.append(f"{path.name} line {number} gives {match['name']} a second time")
        else:
            figures[match["name"]] = value
    return figures, failures


def is_range(text):
    ends = text.split(RANGE)
    return len(ends) == 2 and all(read_number(end) is not None for end in ends)


def exit_failure(returncode, printed):
    """The failure that the exit status of `signoff sim` alone shows, or None.

    Exit 1 is explained by a broken run or a row that was not met; any other status but 0 is not.
    """
    explained = printed.broken or any(
        not status.startswith(("met", "measured")) for status, _ in printed.verdicts.values())
    if returncode not in (0, 1) or returncode == 1 and not explained:
        return f"signoff sim exited with {returncode}"
    return None


def read_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def same_number(text, wanted):
    value = read_number(text) if text is not None else None
    return value is not None and math.isclose(value, wanted, rel_tol=1e-9, abs_tol=1e-12)
