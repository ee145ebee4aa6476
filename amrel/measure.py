import argparse
import cmath
import contextlib
import gzip
import math
import os
import re
import sys

import numpy as np

MIN_SAMPLES_PER_PERIOD = 8
PERIOD_TOLERANCE = 1e-3
CONVERSION_COLUMNS = ["time", "vif", "vrf"]
STILL_SHARE = 1e-3
SETTLED_SHARE = 0.1
CUT_OFF_SHARE = 0.1
STEP_RATIO_RANGE = (0.5, 2.0)

BOLTZMANN = 1.380649e-23
NOISE_REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class MeasureError(ValueError):
    pass


# RECORDS
# A record is ngspice's wrdata text. Once a measure has taken its figures, each record of over
# PACK_BYTES in its run folder is kept gzip-compressed as NAME.dat.gz in place of NAME.dat, which
# holds a run folder of the sign-off to about a third of its size; read_record reads either.
PACK_BYTES = 1_000_000


def read_record(path):
    path = os.fspath(path)
    packed = path + ".gz"
    try:
        if not os.path.exists(path) and os.path.exists(packed):
            with gzip.open(packed, "rt", encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
        else:
            with open(path, encoding="utf-8", errors="replace") as handle:
                lines = handle.read().splitlines()
    except (OSError, EOFError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: the file is empty")

    # vector names
    header_line, names = numbered[0]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasureError(
            f"{path}: line {header_line} holds numbers, not vector names; "
            "write the record after 'set wr_vecnames'"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: line {header_line} repeats the column {', '.join(repeated)}")

    # samples
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(names)}"
            )
        rows.append([parse_number(field, path, number) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: the record holds {len(rows)} samples, fewer than two")

    table = np.array(rows, dtype=float)
    return {name: table[:, index] for index, name in enumerate(names)}


def pack_records(directory):
    """Replaces each plain record of over PACK_BYTES in directory by its gzip-compressed copy."""
    for name in sorted(os.listdir(directory)):
        path = os.path.join(directory, name)
        if not name.endswith(".dat") or not os.path.isfile(path) or os.path.getsize(path) <= PACK_BYTES:
            continue
        packed = path + ".gz"
        partial = packed + ".part"
        try:
            with open(path, "rb") as source, gzip.open(partial, "wb", compresslevel=1) as target:
                while block := source.read(1 << 20):
                    target.write(block)
            os.replace(partial, packed)
            os.remove(path)
        except OSError as error:
            with contextlib.suppress(OSError):
                os.remove(partial)
            raise MeasureError(f"cannot compress {path}: {error.strerror}") from None


def parse_number(text, path, line):
    if not NUMBER.fullmatch(text):
        if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise MeasureError(f"{path}: line {line} holds {text}, not a finite number")
        raise MeasureError(f"{path}: line {line}: cannot read {text!r} as a number")

    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"{path}: line {line} holds {text}, which overflows a float")
    return value


def load(directory, name, columns):
    path = os.path.join(directory, name)
    record = read_record(path)
    missing = [column for column in columns if column not in record]
    if missing:
        raise MeasureError(
            f"{path}: no column {', '.join(missing)}; the columns are {', '.join(record)}"
        )
    return path, record


# TONE EXTRACTION

def tone(time, value, frequency, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_record(time, value)
    check_window(time, frequency, start, stop)

    # exact window, end points interpolated
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    check_sampling(t, frequency)

    # trapezoidal rule, uneven steps
    span = stop - start
    integrand = v * np.exp(-2j * np.pi * frequency * t)
    integral = np.sum((integrand[1:] + integrand[:-1]) / 2 * np.diff(t))

    if frequency == 0:
        return complex(integral / span)
    return complex(2 / span * integral)


def record_tone(path, record, column, frequency, start, stop):
    try:
        return tone(record["time"], record[column], frequency, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{path}: {column} at {frequency:g} Hz: {error}") from None


def check_record(time, value):
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(
            f"time and value must be vectors of one length, not {time.shape} and {value.shape}"
        )
    if time.size < 2:
        raise MeasureError(f"the record holds {time.size} samples, fewer than two")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds NaN or inf")

    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(
            f"time is not strictly increasing: sample {index + 1} at {time[index + 1]:g} s "
            f"follows {time[index]:g} s"
        )


def check_window(time, frequency, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"the window [{start:g}, {stop:g}] s is empty or not finite")
    if not math.isfinite(frequency) or frequency < 0:
        raise MeasureError(f"the frequency {frequency:g} Hz is negative or not finite")

    if time[0] > start:
        raise MeasureError(
            f"the record starts at {time[0]:g} s, after the window begins at {start:g} s"
        )
    if time[-1] < stop:
        raise MeasureError(
            f"the record ends at {time[-1]:g} s, before the window ends at {stop:g} s "
            "(truncated run)"
        )

    if frequency > 0:
        periods = (stop - start) * frequency
        whole = round(periods)
        if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
            raise MeasureError(
                f"the window of {stop - start:g} s holds {periods:.6f} periods of "
                f"{frequency:g} Hz, not a whole number"
            )


def check_sampling(time, frequency):
    if frequency == 0:
        return

    # Judge the largest step rather than the mean count, because one coarse gap
    # spoils the trapezoidal sum however dense the rest of the window is.
    largest_step = np.max(np.diff(time))
    samples_per_period = 1 / (frequency * largest_step)
    if samples_per_period < MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"a step of {largest_step:g} s in the window gives {samples_per_period:.2f} "
            f"samples per period of {frequency:g} Hz, fewer than {MIN_SAMPLES_PER_PERIOD}"
        )


# PEAK OVER EACH LO PERIOD
# A crest that falls between time points is missed by up to 3.4% of the LO swing at 12 points a
# period, so a peak is read from a least-squares fit over each LO period of a constant, a linear
# drift and the LO's harmonics.
PEAK_HARMONICS = 3
PEAK_MIN_SAMPLES_PER_PERIOD = 10  # two beyond the eight unknowns, so that a misfit shows
PEAK_GRID_POINTS = 256
PEAK_REFINE_POINTS = 65
PEAK_REFINED_WINDOWS = 8


def period_fits(time, values, frequency):
    """Start, fitted coefficients and rms residual of each LO-period window of a record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    check_record(time, values)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"the LO frequency {frequency:g} Hz is not positive")
    period = 1 / frequency

    # sampling and length
    largest_step = np.max(np.diff(time))
    samples_per_period = period / largest_step
    if samples_per_period < PEAK_MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"a step of {largest_step:g} s gives {samples_per_period:.2f} samples per LO period of "
            f"{frequency:g} Hz, fewer than the {PEAK_MIN_SAMPLES_PER_PERIOD} that the fit over each "
            "period needs"
        )
    span = time[-1] - time[0]
    whole = math.floor(span / period + PERIOD_TOLERANCE)
    if whole < 1:
        raise MeasureError(f"the record spans {span:g} s, less than one LO period of {period:g} s")

    # Windows are whole LO periods. The stretch after the last whole period is fitted over the
    # period that ends with the record, because a fit over part of a period is ill-conditioned.
    starts = time[0] + period * np.arange(whole)
    if span - whole * period > PERIOD_TOLERANCE * period:
        starts = np.append(starts, time[-1] - period)

    # samples of each window and the neighbour past each edge
    first = np.maximum(np.searchsorted(time, starts, side="right") - 1, 0)
    last = np.minimum(np.searchsorted(time, starts + period, side="left"), time.size - 1)
    counts = last - first + 1
    offsets = np.concatenate(([0], np.cumsum(counts)[:-1]))
    window = np.repeat(np.arange(starts.size), counts)
    rows = first[window] + np.arange(window.size) - offsets[window]
    functions = period_basis((time[rows] - starts[window]) / period - 0.5)
    samples = values[rows]

    # normal equations of each window
    size = len(functions)
    gram = np.empty((starts.size, size, size))
    moments = np.empty((starts.size, size))
    for row in range(size):
        moments[:, row] = np.add.reduceat(functions[row] * samples, offsets)
        for column in range(row, size):
            gram[:, row, column] = np.add.reduceat(functions[row] * functions[column], offsets)
            gram[:, column, row] = gram[:, row, column]
    coefficients = np.linalg.solve(gram, moments[:, :, None])[:, :, 0]

    # residual
    misfit = samples - np.einsum("ir,ri->r", functions, coefficients[window])
    residual = np.sqrt(np.add.reduceat(misfit**2, offsets) / counts)
    return starts, coefficients, residual


def window_peaks(time, values, frequency):
    """Start and fitted peak of each LO-period window, read on the search grid."""
    starts, coefficients, _ = period_fits(time, values, frequency)
    grid = np.linspace(-0.5, 0.5, PEAK_GRID_POINTS + 1)
    return starts, np.max(coefficients @ period_basis(grid), axis=1)


def period_peak(time, values, frequency):
    """Largest value of a record, its time and the largest rms residual of the fits.

    The peak is never below the largest sample. The residual is in the record's units.
    """
    starts, coefficients, residual = period_fits(time, values, frequency)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 1 / frequency

    # grid search, then around the best points of the highest windows
    grid = np.linspace(-0.5, 0.5, PEAK_GRID_POINTS + 1)
    coarse = coefficients @ period_basis(grid)
    highest = np.argsort(np.max(coarse, axis=1))[-PEAK_REFINED_WINDOWS:]
    spread = np.linspace(-1, 1, PEAK_REFINE_POINTS) / PEAK_GRID_POINTS
    fine = np.clip(grid[np.argmax(coarse[highest], axis=1)][:, None] + spread, -0.5, 0.5)
    fitted = np.einsum("iwp,wi->wp", period_basis(fine), coefficients[highest])
    index, point = np.unravel_index(np.argmax(fitted), fitted.shape)
    peak = fitted[index, point]
    at = starts[highest[index]] + (fine[index, point] + 0.5) * period

    # never below the samples
    sample = int(np.argmax(values))
    if values[sample] > peak:
        peak, at = values[sample], time[sample]
    return float(peak), float(at), float(np.max(residual))


def period_basis(phase):
    """Constant, drift and LO harmonics, one a row, at a phase in periods from a window's middle."""
    phase = np.asarray(phase, dtype=float)
    cosine, sine = np.cos(2 * np.pi * phase), np.sin(2 * np.pi * phase)
    rows = [np.ones_like(phase), phase, cosine, sine]

    # higher harmonics by angle addition
    for _ in range(PEAK_HARMONICS - 1):
        below_cosine, below_sine = rows[-2], rows[-1]
        rows += [below_cosine * cosine - below_sine * sine, below_sine * cosine + below_cosine * sine]
    return np.array(rows)


def vce_peaks(time, columns, frequency, path):
    peaks = {}
    for name, values in columns.items():
        try:
            peaks[name] = period_peak(time, values, frequency)
        except MeasureError as error:
            raise MeasureError(f"{path}: {name}: {error}") from None
    return peaks


def fit_figures(columns, peaks):
    """The largest VCE sample and the largest residual of the fits, printed beside the peak."""
    return [
        ("vce_sampled_max_v", max(np.max(values) for values in columns.values())),
        ("vce_fit_residual_mv", 1e3 * max(residual for _, _, residual in peaks.values())),
    ]


def decibels(numerator, denominator, what):
    if numerator == 0 or denominator == 0:
        raise MeasureError(f"{what}: a tone amplitude is zero, so the ratio has no dB value")
    return 20 * math.log10(numerator / denominator)


# FIGURES

def conversion(path, record, rf_frequency, if_frequency, start, stop, column="vif"):
    vrf_peak = abs(record_tone(path, record, "vrf", rf_frequency, start, stop))
    vif_peak = abs(record_tone(path, record, column, if_frequency, start, stop))
    gain = decibels(vif_peak, vrf_peak, f"{path}: conversion gain of {column}")
    return gain, vrf_peak, vif_peak


def conv(arguments, directory):
    path, record = load(directory, arguments.file, CONVERSION_COLUMNS)
    gain, vrf_peak, vif_peak = conversion(
        path, record, arguments.rf, arguments.if_frequency, arguments.start, arguments.stop
    )
    return [("gain_db", gain), ("vrf_peak_v", vrf_peak), ("vif_peak_v", vif_peak)]


def compress(arguments, directory):
    start, stop = arguments.start, arguments.stop
    window = (arguments.rf, arguments.if_frequency, start, stop)
    small_path, small = load(directory, arguments.small, CONVERSION_COLUMNS)
    large_path, large = load(directory, arguments.large, CONVERSION_COLUMNS + ["vlob"])
    gain_small, _, _ = conversion(small_path, small, *window)
    gain_large, _, _ = conversion(large_path, large, *window)

    # quad and follower currents
    quad = prefixed(large, "iq_", large_path)
    followers = prefixed(large, "ifol_", large_path)

    # A stale device probe holds one value, so a current that never moves is refused.
    check_moves(large["time"], quad, start, stop, large_path)
    check_moves(large["time"], followers, start, stop, large_path)

    quad_column = min(quad, key=lambda name: np.min(quad[name]))

    # LO drive
    lo_base = abs(tone(large["time"], large["vlob"], arguments.lo, start, stop))
    cut = {
        name: cut_off_share(large["time"], values, start, stop, f"{large_path}: {name}")
        for name, values in followers.items()
    }
    cut_column = max(cut, key=cut.get)

    # quad margin over the Gm swing, side by side
    margin = {}
    for name, values in quad.items():
        swing_name = "igm_" + name[len("iq_"):]
        if swing_name not in large:
            raise MeasureError(f"{large_path}: no column {swing_name} beside {name}")
        margin[name] = quad_margin(large["time"], values, large[swing_name], start, stop, f"{large_path}: {name}")
    margin_column = min(margin, key=margin.get)

    return [
        ("gain_small_db", gain_small),
        ("gain_large_db", gain_large),
        ("gain_change_db", abs(gain_large - gain_small)),
        *device_extremes(large, large_path, arguments.lo),
        ("quad_current_min_ma", 1e3 * np.min(quad[quad_column])),
        ("quad_current_min_at", quad_column),
        ("quad_margin_pct", margin[margin_column]),
        ("quad_margin_at", margin_column),
        ("lo_quad_base_v", lo_base),
        ("follower_cut_pct", 100 * cut[cut_column]),
        ("follower_cut_at", cut_column),
    ]


def device_extremes(record, path, lo_frequency):
    vce = prefixed(record, "vce_", path)
    vbe = prefixed(record, "vbe_", path)
    for values in vbe.values():
        check_record(record["time"], values)

    peaks = vce_peaks(record["time"], vce, lo_frequency, path)
    vce_column = max(peaks, key=lambda name: peaks[name][0])
    vbe_column = max(vbe, key=lambda name: -np.min(vbe[name]))
    return [
        ("vce_max_v", peaks[vce_column][0]),
        ("vce_max_at", vce_column),
        *fit_figures(vce, peaks),
        ("vbe_reverse_max_v", -np.min(vbe[vbe_column])),
        ("vbe_reverse_max_at", vbe_column),
    ]


def device_voltages(arguments, directory):
    path, record = load(directory, arguments.file, ["time"])
    if record["time"][-1] < arguments.stop:
        raise MeasureError(
            f"{path}: the record ends at {record['time'][-1]:g} s, before {arguments.stop:g} s (truncated run)"
        )
    return device_extremes(record, path, arguments.lo)


def window_samples(time, value, start, stop):
    check_record(time, value)
    check_window(time, 0, start, stop)
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([edges[0]], value[inside], [edges[1]])),
    )


def cut_off_share(time, current, start, stop, what):
    """Share of the window in which a current is below CUT_OFF_SHARE of its mean there."""
    t, v = window_samples(time, current, start, stop)
    standing = tone(time, current, 0, start, stop).real
    if not standing > 0:
        raise MeasureError(f"{what}: the mean current {standing:g} A is not positive")
    threshold = CUT_OFF_SHARE * standing

    # piecewise linear between samples
    low, high = np.minimum(v[:-1], v[1:]), np.maximum(v[:-1], v[1:])
    span = np.where(high > low, high - low, 1.0)
    below = np.where(high <= threshold, 1.0, np.where(low >= threshold, 0.0, (threshold - low) / span))
    return float(np.sum(below * np.diff(t)) / (stop - start))


def quad_margin(time, quad, swing, start, stop, what):
    """Mean quad side current over the largest Gm swing about its mean, less one, in percent."""
    standing = tone(time, quad, 0, start, stop).real
    _, values = window_samples(time, swing, start, stop)
    largest = np.max(np.abs(values - tone(time, swing, 0, start, stop).real))
    if largest == 0:
        raise MeasureError(f"{what}: the Gm current does not swing in the window")
    return 100 * (standing / largest - 1)


def prefixed(record, prefix, path):
    columns = {name: values for name, values in record.items() if name.startswith(prefix)}
    if not columns:
        raise MeasureError(f"{path}: no column starts with {prefix}")
    return columns


def check_moves(time, columns, start, stop, path):
    inside = (time >= start) & (time <= stop)
    for name, values in columns.items():
        window = values[inside]
        if window.size < 2:
            raise MeasureError(f"{path}: {name} has fewer than two samples in [{start:g}, {stop:g}] s")
        scale = np.max(np.abs(window))
        if np.ptp(window) <= STILL_SHARE * scale:
            raise MeasureError(
                f"{path}: {name} holds {window[0]:g} over [{start:g}, {stop:g}] s and does not move"
            )


def spread(arguments, directory):
    cases = [parse_case(text) for text in arguments.case]
    if len(cases) < 2:
        raise MeasureError(f"spread needs at least two --case, got {len(cases)}")

    figures = []
    for rf_frequency, name in cases:
        label = f"gain_{round(rf_frequency / 1e9)}ghz_db"
        if any(label == existing for existing, _ in figures):
            raise MeasureError(f"two cases round to the same figure {label}")
        path, record = load(directory, name, CONVERSION_COLUMNS)
        gain, _, _ = conversion(
            path, record, rf_frequency, arguments.if_frequency, arguments.start, arguments.stop
        )
        figures.append((label, gain))

    gains = [gain for _, gain in figures]
    return figures + [("spread_db", max(gains) - min(gains))]


def parse_case(text):
    frequency, separator, name = text.partition(":")
    if not separator or not name:
        raise MeasureError(f"case {text!r} is not RF_HZ:FILE")
    try:
        rf_frequency = float(frequency)
    except ValueError:
        raise MeasureError(f"case {text!r}: cannot read {frequency!r} as a frequency") from None
    if not (math.isfinite(rf_frequency) and rf_frequency > 0):
        raise MeasureError(f"case {text!r}: the frequency must be positive")
    return rf_frequency, name


def iso(arguments, directory):
    path, record = load(directory, arguments.file, ["time", "vlo", "vif"])
    time = record["time"]
    lo_peak = abs(tone(time, record["vlo"], arguments.lo, arguments.start, arguments.stop))
    leak_peak = abs(tone(time, record["vif"], arguments.lo, arguments.start, arguments.stop))
    isolation = decibels(lo_peak, leak_peak, f"{path}: isolation")
    offset = tone(time, record["vif"], 0, arguments.start, arguments.stop).real
    return [("isolation_db", isolation), ("lo_peak_v", lo_peak), ("if_offset_mv", 1e3 * offset)]


def bias(arguments, directory):
    path, record = load(directory, arguments.file, ["time", "vtail", "vbleed_p", "vbleed_n"])
    time = record["time"]

    def mean(name):
        return tone(time, record[name], 0, arguments.start, arguments.stop).real

    tail = mean("vtail")
    if tail <= 0:
        raise MeasureError(f"{path}: the mean of vtail is {tail:g} V, not positive")

    # f_side = (vbleed / (S R_u)) / (vtail P / R_u)
    target = arguments.fraction / 2
    fractions = {}
    for side in ("p", "n"):
        fractions[side] = mean(f"vbleed_{side}") / (
            arguments.bleed_series * arguments.tail_parallel * tail
        )
    error = 100 * max(abs(fraction / target - 1) for fraction in fractions.values())

    return [
        ("bleed_fraction_p", fractions["p"]),
        ("bleed_fraction_n", fractions["n"]),
        ("bleed_error_pct", error),
    ]


SOURCE_RESISTORS = ("rsource_p", "rsource_n")
CONTRIBUTIONS_TITLE = "AMREL frozen noise contributions"
PHASE_LINE = re.compile(r"phase (\d+)")
ENTRY_LINE = re.compile(r"(\S.*?) = (\S+)")


def noise(arguments, directory):
    path = os.path.join(directory, arguments.file)
    phases = read_contributions(path)
    if len(phases) != arguments.phases:
        raise MeasureError(f"{path}: {len(phases)} phases, expected {arguments.phases}")

    resistors = arguments.source or SOURCE_RESISTORS
    try:
        bleed = re.compile(arguments.bleed)
    except re.error as error:
        raise MeasureError(
            f"the bleed pattern {arguments.bleed!r} is no regular expression: {error}"
        ) from None
    circuits, sources, bleeds, flickers, signs = [], [], [], [], []
    for index, phase in enumerate(phases):
        where = f"{path}: phase {index}"
        frequency = phase.scalar("frequency", where)
        if abs(frequency / arguments.if_frequency - 1) > 1e-6:
            raise MeasureError(
                f"{where} runs at {frequency:g} Hz, not at the IF {arguments.if_frequency:g} Hz"
            )
        kelvin = phase.scalar("v(kelvin)", where)
        if not kelvin > 0:
            raise MeasureError(f"{where}: the circuit temperature {kelvin:g} K is not positive")

        # the source's own noise at 290 K
        source = sum(phase.power(f"onoise_{name}", where) for name in resistors)
        sources.append(source * NOISE_REFERENCE_KELVIN / kelvin)
        circuits.append(phase.power("onoise_spectrum", where) - source)

        devices = phase.matching(bleed)
        if not devices:
            raise MeasureError(
                f"{where}: no contribution matches the bleed devices {arguments.bleed}"
            )
        bleeds.append(sum(phase.power(name, where) for name in devices))
        flickers.append(sum(phase.power(f"{name}_flicker", where) for name in devices))
        signs.append(np.sign(phase.scalar("lob_p", where) - phase.scalar("lob_n", where)))

    circuits, sources = np.array(circuits), np.array(sources)
    bleeds, flickers = np.array(bleeds), np.array(flickers)
    if np.any(sources <= 0) or np.any(circuits <= 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    if np.any(flickers > bleeds):
        raise MeasureError(f"{path}: the bleed flicker noise exceeds the bleed noise")
    if not (min(signs) < 0 < max(signs)):
        raise MeasureError(
            f"{path}: the quad base levels never change sides, so no LO period is covered"
        )

    # The bleed noise that reaches the IF is what the bleed sources make near f_LO +- f_IF,
    # and there only their channel and sense resistor noise is left. That part is white, so
    # the frozen average carries it as the quad does. Their flicker noise at 100 MHz would
    # be counted as if it were present at 60 GHz, so it is taken out. The drain capacitance
    # that shunts part of the channel noise at 60 GHz is not modelled, so the share errs high.
    circuit = float(np.mean(circuits - flickers))
    source = float(np.mean(sources))
    figure = 10 * math.log10(1 + circuit / source)

    # cross-check against the source noise that the transient's conversion gain implies
    conv_path, record = load(directory, arguments.conv_file, CONVERSION_COLUMNS)
    gain_db, vrf_peak, _ = conversion(
        conv_path, record, arguments.rf, arguments.if_frequency, arguments.start, arguments.stop
    )
    available = 1e-3 * 10 ** (arguments.power / 10)
    port_ratio = vrf_peak / math.sqrt(8 * SOURCE_OHMS * available)
    converted = (
        2 * 4 * BOLTZMANN * NOISE_REFERENCE_KELVIN * SOURCE_OHMS
        * port_ratio**2 * 10 ** (gain_db / 10)
    )

    return [
        ("nf_dsb_db", figure),
        ("noise_circuit_nv_rthz", 1e9 * math.sqrt(circuit)),
        ("noise_source_nv_rthz", 1e9 * math.sqrt(source)),
        ("bleed_share_pct", 100 * float(np.mean(bleeds - flickers)) / circuit),
        ("bleed_flicker_share_pct", 100 * float(np.mean(flickers)) / circuit),
        ("source_frozen_over_converted_db", 10 * math.log10(source / converted)),
        ("gain_db", gain_db),
    ]


class Contributions:
    def __init__(self):
        self.values = {}

    def add(self, name, value):
        self.values.setdefault(name, []).append(value)

    def scalar(self, name, where):
        values = self.values.get(name)
        if not values:
            raise MeasureError(f"{where} has no {name}")
        if len(values) > 1:
            raise MeasureError(f"{where} gives {name} {len(values)} times")
        return values[0]

    # A device may list one part twice under one name (PSP's two flicker terms), so every
    # density of a name is added in power.
    def power(self, name, where):
        values = self.values.get(name)
        if not values:
            raise MeasureError(f"{where} has no {name}")
        return sum(value**2 for value in values)

    def matching(self, pattern):
        return sorted(name for name in self.values if pattern.fullmatch(name))


def read_contributions(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    numbered = [(number, line.strip()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered or not numbered[0][1].startswith(CONTRIBUTIONS_TITLE):
        raise MeasureError(f"{path}: does not begin with '{CONTRIBUTIONS_TITLE}'")

    phases = []
    for number, line in numbered[1:]:
        heading = PHASE_LINE.fullmatch(line)
        if heading:
            if int(heading.group(1)) != len(phases):
                raise MeasureError(
                    f"{path}: line {number} starts {line}, expected phase {len(phases)}"
                )
            phases.append(Contributions())
            continue
        entry = ENTRY_LINE.fullmatch(line)
        if not entry:
            raise MeasureError(f"{path}: line {number}: cannot read {line!r}")
        if not phases:
            raise MeasureError(f"{path}: line {number} comes before the first phase")
        phases[-1].add(entry.group(1), parse_number(entry.group(2), path, number))
    return phases


def step_response(time, value, step_at, start, final, stop, expected):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    check_record(time, value)
    if not start < step_at < final < stop:
        raise MeasureError(
            f"the times must rise: start {start:g} s, step {step_at:g} s, "
            f"final {final:g} s, stop {stop:g} s"
        )
    check_window(time, 0, start, stop)

    # levels before and after
    before = tone(time, value, 0, start, step_at).real
    after = tone(time, value, 0, final, stop).real
    if before == 0:
        raise MeasureError("the level before the step is zero, so the step has no relative size")
    step = after - before
    relative = step / abs(before)
    ratio = relative / expected
    if not STEP_RATIO_RANGE[0] <= ratio <= STEP_RATIO_RANGE[1]:
        raise MeasureError(
            f"the response moved by {100 * relative:.3g}% for a step of {100 * expected:.3g}%, "
            "so the record does not follow the step"
        )

    for label, low, high in (("before the step", start, step_at), ("at the end", final, stop)):
        inside = (time >= low) & (time <= high)
        movement = np.ptp(value[inside]) if np.any(inside) else 0.0
        if movement > SETTLED_SHARE * abs(step):
            raise MeasureError(
                f"the response still moves by {movement:g} {label}, more than "
                f"{SETTLED_SHARE:.0%} of the step of {abs(step):g}"
            )

    later = time >= step_at
    excursion = np.max(np.sign(step) * (value[later] - after))
    return 100 * max(0.0, excursion) / abs(step), 100 * relative


def stability(arguments, directory):
    path, record = load(directory, arguments.file, ["time", "vtail"])
    try:
        overshoot, step = step_response(
            record["time"], record["vtail"], arguments.step_at, arguments.start,
            arguments.final, arguments.stop, arguments.step,
        )
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return [("overshoot_pct", overshoot), ("tail_step_pct", step)]


def startup(arguments, directory):
    path, record = load(directory, arguments.file, ["time", "vsupply"])
    time = record["time"]
    supply = record["vsupply"]
    check_record(time, supply)
    if time[-1] < arguments.stop:
        raise MeasureError(
            f"{path}: the record ends at {time[-1]:g} s, before {arguments.stop:g} s (truncated run)"
        )
    if not supply[-1] > 0 or supply[0] > 0.05 * supply[-1]:
        raise MeasureError(
            f"{path}: the supply runs from {supply[0]:g} V to {supply[-1]:g} V, not up from zero"
        )

    vce = prefixed(record, "vce_", path)
    peaks = vce_peaks(time, vce, arguments.lo, path)
    worst = max(peaks, key=lambda name: peaks[name][0])
    peak, at, _ = peaks[worst]
    return [
        ("vce_max_v", peak),
        ("vce_max_at", worst),
        ("vce_max_time_ns", 1e9 * at),
        *fit_figures(vce, peaks),
        ("time_points", time.size),
    ]


# A record with the reference absent counts as settled when every VCE, averaged over each LO
# period, moves by no more than SETTLED_FLOOR_V across the last third of the record, or by no
# more than SETTLED_LIMIT_V and at most SETTLED_RATIO of its move across the middle third. A
# decay that halves from one third to the next has at most its last move left to go.
SETTLED_FLOOR_V = 1e-4
SETTLED_LIMIT_V = 1e-3
SETTLED_RATIO = 0.5
MIN_WINDOW_PERIODS = 10

# The reference diode's node is held by leakage alone when cold, and drifts by about 0.1 mV
# over the second of the hold at fast, -40 C, so the held point is allowed 1 mV.
HOLD_STILL_V = 1e-3
SUPPLY_STEADY_SHARE = 1e-3


def startup_noref(arguments, directory):
    hold_path, hold = load(directory, arguments.hold_file, ["time", "vsupply"])
    path, record = load(directory, arguments.file, ["time", "vsupply"])
    check_steady_supply(hold, hold_path, arguments.hold)
    check_steady_supply(record, path, arguments.stop)

    vce = prefixed(record, "vce_", path)
    held = prefixed(hold, "vce_", hold_path)
    if sorted(held) != sorted(vce):
        raise MeasureError(
            f"{hold_path} and {path} hold different devices: "
            f"{', '.join(sorted(set(held) ^ set(vce)))}"
        )

    # operating point, held with the LO absent
    for name, values in held.items():
        check_record(hold["time"], values)
        if abs(values[0] - vce[name][0]) > HOLD_STILL_V:
            raise MeasureError(
                f"{name} starts at {values[0]:.6f} V in {hold_path} and at {vce[name][0]:.6f} V "
                f"in {path}, so the two runs do not start from one operating point"
            )
        if np.ptp(values) > HOLD_STILL_V:
            raise MeasureError(
                f"{hold_path}: {name} moves by {1e3 * np.ptp(values):.3f} mV while the operating "
                "point is held, so that point is not a settled state"
            )

    # settling with the LO present
    time = record["time"]
    moves = {}
    for name, values in vce.items():
        check_record(time, values)
        moves[name] = settling(time, values, arguments.lo, f"{path}: {name}")
    unsettled = {
        name: (last, middle) for name, (last, middle) in moves.items()
        if not is_settled(last, middle)
    }
    if unsettled:
        name, (last, middle) = max(unsettled.items(), key=lambda item: item[1][0])
        raise MeasureError(
            f"{path}: {len(unsettled)} devices have not settled; {name} moves by "
            f"{1e3 * last:.3f} mV over the last third of the record after {1e3 * middle:.3f} mV "
            "over the middle third"
        )

    peaks = vce_peaks(time, vce, arguments.lo, path)
    worst = max(peaks, key=lambda name: peaks[name][0])
    peak, at, _ = peaks[worst]
    last_third = time >= time[-1] - (time[-1] - time[0]) / 3
    settled = max(np.max(values[last_third]) for values in vce.values())
    return [
        ("vce_max_v", peak),
        ("vce_max_at", worst),
        ("vce_max_time_ns", 1e9 * at),
        *fit_figures(vce, peaks),
        ("vce_settled_max_v", settled),
        ("settle_move_mv", 1e3 * max(last for last, _ in moves.values())),
        ("time_points", time.size),
        ("hold_points", hold["time"].size),
    ]


def check_steady_supply(record, path, least_length):
    time = record["time"]
    supply = record["vsupply"]
    check_record(time, supply)
    if time[-1] < least_length:
        raise MeasureError(
            f"{path}: the record ends at {time[-1]:g} s, before {least_length:g} s (truncated run)"
        )
    if not np.min(supply) > 0 or np.ptp(supply) > SUPPLY_STEADY_SHARE * np.max(supply):
        raise MeasureError(
            f"{path}: the supply runs from {np.min(supply):g} V to {np.max(supply):g} V, not steady"
        )


def settling(time, values, frequency, what):
    period = 1 / frequency
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if count < 3 * MIN_WINDOW_PERIODS:
        raise MeasureError(
            f"{what}: the record holds {count} LO periods, fewer than {3 * MIN_WINDOW_PERIODS}"
        )

    # mean over each whole period, counted back from the end of the record
    ends = time[-1] - period * np.arange(count, -1, -1)
    means = np.diff(running_integral(time, values, ends)) / period
    third = count // 3
    middle = means[count - 2 * third:count - third]
    last = means[count - third:]
    return float(np.ptp(last)), float(np.ptp(middle))


def running_integral(time, values, at):
    """Integral of the linearly interpolated record from its start to each time in at."""
    cumulative = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
    offset = at - time[index]
    slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
    return cumulative[index] + values[index] * offset + slope * offset**2 / 2


def is_settled(last, middle):
    if last <= SETTLED_FLOOR_V:
        return True
    return last <= SETTLED_LIMIT_V and last <= SETTLED_RATIO * middle


# TWO-TONE INTERCEPT

# A slope more than 0.2 dB/dB off its order moves the intercept read at two levels 5 dB apart
# by more than 0.5 dB. A cubic 20 dB or more below its intercept stays well inside (its
# fundamental falls less than 0.07 dB/dB short), while a product at the numerical floor (near
# 0 dB/dB) or one bent by a settling bias line (2.0 to 2.6 dB/dB) does not.
SLOPE_TOLERANCE = 0.2
MIN_LEVEL_STEP_DB = 1.0
INTERCEPT_SIDES = ("low", "high")


def two_tone(time, value, low, high, start, stop):
    for name, frequency in (("low", low), ("high", high)):
        if not (math.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"the {name} tone at {frequency:g} Hz is not a positive frequency")
    if low == high:
        raise MeasureError(f"both tones are at {low:g} Hz, so there is no two-tone product")

    # The keys name the lower and the upper tone in whichever order the tones were given.
    lower, upper = sorted((low, high))
    frequencies = {
        "low": lower,
        "high": upper,
        "product_low": 2 * lower - upper,
        "product_high": 2 * upper - lower,
    }
    if frequencies["product_low"] <= 0:
        raise MeasureError(
            f"the product 2 x {lower:g} - {upper:g} Hz falls at {frequencies['product_low']:g} Hz, "
            "at or below zero"
        )

    amplitudes = {}
    for key, frequency in frequencies.items():
        try:
            amplitudes[key] = abs(tone(time, value, frequency, start, stop))
        except MeasureError as error:
            raise MeasureError(f"{key.replace('_', ' ')} at {frequency:g} Hz: {error}") from None
    return amplitudes


def intercept(levels_dbm, fundamentals, products, slope_tolerance=SLOPE_TOLERANCE):
    """IIP3 in dBm from output amplitudes at two or more input levels.

    fundamentals and products hold one amplitude a level, or a pair a level in the order that
    two_tone names them: (low, high) and (product_low, product_high).
    """
    return intercept_detail(levels_dbm, fundamentals, products, slope_tolerance)["iip3_dbm"]


def intercept_detail(levels_dbm, fundamentals, products, slope_tolerance=SLOPE_TOLERANCE):
    levels = np.asarray(levels_dbm, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError(f"the intercept needs two or more input levels, not {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("an input level is not finite")
    if not (math.isfinite(slope_tolerance) and slope_tolerance > 0):
        raise MeasureError(f"the slope tolerance {slope_tolerance:g} dB/dB is not positive")

    fundamental = amplitude_table(fundamentals, levels.size, "fundamentals")
    product = amplitude_table(products, levels.size, "products")
    if fundamental.shape != product.shape:
        raise MeasureError(
            f"{fundamental.shape[1]} fundamental and {product.shape[1]} product columns, "
            "which do not pair up"
        )
    sides = INTERCEPT_SIDES if fundamental.shape[1] == 2 else ("tone",)

    order = np.argsort(levels)
    levels = levels[order]
    steps = np.diff(levels)
    if np.any(steps < MIN_LEVEL_STEP_DB):
        index = int(np.argmax(steps < MIN_LEVEL_STEP_DB))
        raise MeasureError(
            f"the levels {levels[index]:g} and {levels[index + 1]:g} dBm are closer than "
            f"{MIN_LEVEL_STEP_DB:g} dB, so their slope says little"
        )
    fundamental_db = 20 * np.log10(fundamental[order])
    product_db = 20 * np.log10(product[order])

    # slopes between neighbouring levels
    slopes = {}
    for name, table, order_expected in (("fundamental", fundamental_db, 1), ("product", product_db, 3)):
        rise = np.diff(table, axis=0) / steps[:, None]
        for column, side in enumerate(sides):
            for index, slope in enumerate(rise[:, column]):
                below, above = levels[index], levels[index + 1]
                slopes[(name, side, below, above)] = slope
                if abs(slope - order_expected) > slope_tolerance:
                    raise MeasureError(
                        f"the {name} of the {side} side rises {slope:.3f} dB/dB between "
                        f"{below:g} and {above:g} dBm ({table[index, column]:.2f} to "
                        f"{table[index + 1, column]:.2f} dB), not {order_expected} within "
                        f"{slope_tolerance:g}: compressed, or at the numerical floor"
                    )

    # Each product is referred to the tone beside it, which gives a cubic the same intercept
    # on both sides however unequal the tones are, when the level is the mean of the two
    # tones' dBm. The row is a minimum, so the lower side is the figure.
    sided = {
        side: levels[0] + (fundamental_db[0, column] - product_db[0, column]) / 2
        for column, side in enumerate(sides)
    }
    return {
        "iip3_dbm": min(sided.values()),
        "sides": sided,
        "levels_dbm": levels,
        "fundamental_db": {side: fundamental_db[:, column] for column, side in enumerate(sides)},
        "product_db": {side: product_db[:, column] for column, side in enumerate(sides)},
        "slopes": slopes,
    }


def amplitude_table(amplitudes, count, what):
    try:
        table = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {what} are not a table of numbers") from None
    if table.ndim == 1:
        table = table[:, None]
    if table.ndim != 2 or table.shape[0] != count or table.shape[1] not in (1, 2):
        raise MeasureError(
            f"the {what} have the shape {table.shape}; expected one value, or a low and a high "
            f"value, at each of {count} levels"
        )
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError(f"an amplitude among the {what} is zero, negative or not finite")
    return table


def iip3(arguments, directory):
    cases = [parse_level(text) for text in arguments.case]
    if len(cases) < 2:
        raise MeasureError(f"iip3 needs at least two --case, got {len(cases)}")
    levels = [level for level, _ in cases]
    if len(set(levels)) != len(levels):
        raise MeasureError("two cases have the same input level")

    fundamentals = []
    products = []
    for level, name in cases:
        path, record = load(directory, name, ["time", "vif"])
        try:
            amplitudes = two_tone(
                record["time"], record["vif"], arguments.low, arguments.high,
                arguments.start, arguments.stop,
            )
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        fundamentals.append([amplitudes["low"], amplitudes["high"]])
        products.append([amplitudes["product_low"], amplitudes["product_high"]])

    detail = intercept_detail(levels, fundamentals, products, arguments.slope_tolerance)

    figures = [("iip3_dbm", detail["iip3_dbm"])]
    figures += [(f"iip3_{side}_dbm", value) for side, value in detail["sides"].items()]
    for index, level in enumerate(detail["levels_dbm"]):
        for side in INTERCEPT_SIDES:
            figures.append((f"fundamental_{side}_{level_label(level)}_dbv",
                            detail["fundamental_db"][side][index]))
        for side in INTERCEPT_SIDES:
            figures.append((f"product_{side}_{level_label(level)}_dbv",
                            detail["product_db"][side][index]))
    for (name, side, below, above), slope in detail["slopes"].items():
        figures.append((f"slope_{name}_{side}_{level_label(below)}_{level_label(above)}", slope))
    return figures


def parse_level(text):
    level, separator, name = text.partition(":")
    if not separator or not name:
        raise MeasureError(f"case {text!r} is not LEVEL_DBM:FILE")
    try:
        value = float(level)
    except ValueError:
        raise MeasureError(f"case {text!r}: cannot read {level!r} as a level in dBm") from None
    if not math.isfinite(value):
        raise MeasureError(f"case {text!r}: the level is not finite")
    return value, name


def level_label(level):
    return f"{level:g}".replace("-", "m").replace(".", "p")


# QUADRATURE PAIR

IQ_CONVERSION_COLUMNS = ["time", "vifi", "vifq", "vrf"]
LIMITER_COLUMNS = ["vlqi", "vlqq"]
MIXING_TOLERANCE = 1e-6
FREQUENCY_TOLERANCE = 1e-9


def iq_conv(arguments, directory):
    path, record = load(directory, arguments.file, IQ_CONVERSION_COLUMNS + LIMITER_COLUMNS)
    lo_frequency = pair_lo(arguments, path, record)
    rf_frequency = arguments.rf if arguments.rf is not None else lo_frequency + arguments.if_frequency
    check_mixing(rf_frequency, lo_frequency, arguments.if_frequency)
    start, stop = arguments.start, arguments.stop
    window = (rf_frequency, arguments.if_frequency, start, stop)
    gain_i, _, _ = conversion(path, record, *window, "vifi")
    gain_q, _, _ = conversion(path, record, *window, "vifq")

    return [
        ("gain_i_db", gain_i),
        ("gain_q_db", gain_q),
        ("gain_min_db", min(gain_i, gain_q)),
        *quadrature(path, record, ("vifi", "vifq"), arguments.if_frequency, start, stop),
        limiter_input_min(path, record, lo_frequency, *whole_periods(lo_frequency, start, stop)),
    ]


def iq_lo(arguments, directory):
    path, record = load(directory, arguments.file, ["time", "vlobi", "vlobq"] + LIMITER_COLUMNS)
    lo_frequency = pair_lo(arguments, path, record)
    start = arguments.start
    stop = arguments.stop if arguments.stop is not None else start + arguments.periods / lo_frequency
    return [
        *quadrature(path, record, ("vlobi", "vlobq"), lo_frequency, start, stop),
        limiter_input_min(path, record, lo_frequency, start, stop),
    ]


def pair_lo(arguments, path, record):
    """The LO frequency given, or the one that the bench wrote into its record."""
    if arguments.lo is not None:
        return arguments.lo
    column = arguments.lo_column
    if column not in record:
        raise MeasureError(f"{path}: no column {column} with the LO frequency")
    values = record[column]
    frequency = float(values[0])
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"{path}: the LO frequency in {column} is {frequency:g} Hz")
    if np.any(np.abs(values - frequency) > FREQUENCY_TOLERANCE * frequency):
        raise MeasureError(f"{path}: the LO frequency in {column} is not one value")
    return frequency


def whole_periods(frequency, start, stop):
    """The longest window of whole periods from start within stop."""
    count = math.floor((stop - start) * frequency + PERIOD_TOLERANCE)
    if count < 1:
        raise MeasureError(f"the window [{start:g}, {stop:g}] s holds no whole period at {frequency:g} Hz")
    # a window of exactly whole periods may round past stop
    return start, min(start + count / frequency, stop)


def iq_compress(arguments, directory):
    check_mixing(arguments.rf, arguments.lo, arguments.if_frequency)
    window = (arguments.rf, arguments.if_frequency, arguments.start, arguments.stop)
    small_path, small = load(directory, arguments.small, IQ_CONVERSION_COLUMNS)
    large_path, large = load(directory, arguments.large, IQ_CONVERSION_COLUMNS)

    changes = {}
    for side, column in (("i", "vifi"), ("q", "vifq")):
        gain_small, _, _ = conversion(small_path, small, *window, column)
        gain_large, _, _ = conversion(large_path, large, *window, column)
        changes[side] = abs(gain_large - gain_small)

    return [
        ("gain_change_i_db", changes["i"]),
        ("gain_change_q_db", changes["q"]),
        ("gain_change_db", max(changes.values())),
        *device_extremes(large, large_path, arguments.lo),
    ]


def check_mixing(rf_frequency, lo_frequency, if_frequency):
    spacing = abs(rf_frequency - lo_frequency)
    if abs(spacing - if_frequency) > MIXING_TOLERANCE * if_frequency:
        raise MeasureError(
            f"the RF at {rf_frequency:g} Hz and the LO at {lo_frequency:g} Hz lie {spacing:g} Hz "
            f"apart, not the IF of {if_frequency:g} Hz"
        )


def quadrature(path, record, columns, frequency, start, stop):
    first, second = (record_tone(path, record, name, frequency, start, stop) for name in columns)
    what = f"{path}: {columns[0]} against {columns[1]} at {frequency:g} Hz"
    imbalance = decibels(abs(first), abs(second), what)

    # phase of I less phase of Q, in (-180, 180]
    difference = math.degrees(cmath.phase(first * second.conjugate()))
    if difference <= -180:
        difference += 360
    if difference in (0, 180):
        raise MeasureError(f"{what}: the two are {difference:g} degrees apart, so neither leads")
    departure = abs(difference) - 90

    return [
        ("phase_difference_deg", difference),
        ("phase_departure_deg", departure),
        ("phase_error_deg", abs(departure)),
        ("iq_lead", 1 if difference > 0 else -1),
        ("amplitude_imbalance_db", imbalance),
        ("amplitude_error_db", abs(imbalance)),
        ("image_rejection_db", image_rejection(abs(first) / abs(second), departure, what)),
    ]


def image_rejection(ratio, departure, what):
    """Wanted over image sideband in dB, for an amplitude ratio and a phase departure in degrees."""
    cosine = math.cos(math.radians(departure))
    wanted = 1 + 2 * ratio * cosine + ratio**2
    image = 1 - 2 * ratio * cosine + ratio**2
    if not image > 0:
        raise MeasureError(
            f"{what}: the amplitudes and phases match exactly, so the image rejection is unbounded"
        )
    return 10 * math.log10(wanted / image)


def limiter_input_min(path, record, lo_frequency, start, stop):
    peaks = {
        name: abs(record_tone(path, record, name, lo_frequency, start, stop))
        for name in LIMITER_COLUMNS
    }
    silent = [name for name, peak in peaks.items() if peak == 0]
    if silent:
        raise MeasureError(f"{path}: {', '.join(silent)} holds no tone at the LO, {lo_frequency:g} Hz")
    return ("limiter_input_min_v", min(peaks.values()))


# COMMAND LINE

def finite_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not finite")
    return value


def nonzero_number(text):
    value = finite_number(text)
    if value == 0:
        raise argparse.ArgumentTypeError(f"{text} must not be zero")
    return value


def positive_number(text):
    value = finite_number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} must be positive")
    return value


def positive_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} must be at least 1")
    return value


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m amrel.measure")
    parser.add_argument("--dir", help="data folder, overrides SIGNOFF_DIR")

    # Accept --dir after the subcommand too, with its default suppressed there, so that
    # a subcommand without it does not blank a --dir given before the subcommand.
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=argparse.SUPPRESS,
                        help="data folder, overrides SIGNOFF_DIR")
    common.add_argument("--start", type=finite_number, required=True, metavar="S",
                        help="window start")
    common.add_argument("--stop", type=finite_number, required=True, metavar="S",
                        help="window stop")

    intermediate = argparse.ArgumentParser(add_help=False)
    intermediate.add_argument("--if", dest="if_frequency", type=positive_number, required=True,
                              metavar="HZ", help="IF frequency")
    tones = argparse.ArgumentParser(add_help=False, parents=[intermediate])
    tones.add_argument("--rf", type=positive_number, required=True, metavar="HZ",
                       help="RF frequency")
    oscillator = argparse.ArgumentParser(add_help=False)
    oscillator.add_argument("--lo", type=positive_number, required=True, metavar="HZ",
                            help="LO frequency")
    levels = argparse.ArgumentParser(add_help=False)
    levels.add_argument("--small", default="small.dat")
    levels.add_argument("--large", default="large.dat")

    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("conv", parents=[common, tones], help="conversion gain")
    command.add_argument("--file", default="conv.dat")
    command.set_defaults(measure=conv)

    command = commands.add_parser("compress", parents=[common, tones, levels], help="gain compression")
    command.add_argument("--lo", type=positive_number, required=True, metavar="HZ",
                         help="LO frequency, for its fundamental at the quad bases and the VCE fit")
    command.set_defaults(measure=compress)

    command = commands.add_parser("vce", help="largest collector-emitter and reverse base-emitter voltages")
    command.add_argument("--dir", default=argparse.SUPPRESS,
                         help="data folder, overrides SIGNOFF_DIR")
    command.add_argument("--stop", type=finite_number, required=True, metavar="S",
                         help="least length of the record")
    command.add_argument("--lo", type=positive_number, required=True, metavar="HZ",
                         help="LO frequency, for the fit over each period")
    command.add_argument("--file", default="vce.dat")
    command.set_defaults(measure=device_voltages)

    command = commands.add_parser("spread", parents=[common, intermediate], help="gain over RF frequency")
    command.add_argument("--case", action="append", default=[], metavar="RF_HZ:FILE")
    command.set_defaults(measure=spread)

    command = commands.add_parser("iso", parents=[common, oscillator], help="LO-to-IF isolation")
    command.add_argument("--file", default="iso.dat")
    command.set_defaults(measure=iso)

    command = commands.add_parser("iip3", parents=[common], help="two-tone input intercept")
    command.add_argument("--low", type=positive_number, required=True, metavar="HZ",
                         help="one IF tone")
    command.add_argument("--high", type=positive_number, required=True, metavar="HZ",
                         help="the other IF tone")
    command.add_argument("--case", action="append", default=[], metavar="LEVEL_DBM:FILE",
                         help="available power of each tone and its record; "
                              "write --case=-30:FILE for a negative level")
    command.add_argument("--slope-tolerance", type=positive_number, default=SLOPE_TOLERANCE,
                         metavar="DB_PER_DB")
    command.set_defaults(measure=iip3)

    command = commands.add_parser("bias", parents=[common], help="bleed against tail current")
    command.add_argument("--fraction", type=positive_number, required=True,
                         help="set bleed over tail current, both sides together")
    command.add_argument("--tail-parallel", type=positive_count, required=True,
                         help="unit segments in parallel in the tail sense")
    command.add_argument("--bleed-series", type=positive_count, required=True,
                         help="unit segments in series in each bleed sense")
    command.add_argument("--file", default="bias.dat")
    command.set_defaults(measure=bias)

    command = commands.add_parser("stability", parents=[common], help="overshoot after a step")
    command.add_argument("--step", type=nonzero_number, required=True, metavar="FRACTION",
                         help="relative step of the reference, negative for a step down")
    command.add_argument("--step-at", type=finite_number, required=True, metavar="S",
                         help="start of the edge, end of the level before it")
    command.add_argument("--final", type=finite_number, required=True, metavar="S",
                         help="start of the settled level")
    command.add_argument("--file", default="stability.dat")
    command.set_defaults(measure=stability)

    command = commands.add_parser("startup", help="largest collector-emitter voltage")
    command.add_argument("--dir", default=argparse.SUPPRESS,
                         help="data folder, overrides SIGNOFF_DIR")
    command.add_argument("--stop", type=finite_number, required=True, metavar="S",
                         help="least length of the record")
    command.add_argument("--lo", type=positive_number, required=True, metavar="HZ",
                         help="LO frequency, for the fit over each period")
    command.add_argument("--file", default="startup.dat")
    command.set_defaults(measure=startup)

    command = commands.add_parser(
        "startup_noref", parents=[oscillator],
        help="largest collector-emitter voltage, reference absent, settled",
    )
    command.add_argument("--dir", default=argparse.SUPPRESS,
                         help="data folder, overrides SIGNOFF_DIR")
    command.add_argument("--stop", type=positive_number, required=True, metavar="S",
                         help="least length of the record with the LO")
    command.add_argument("--hold", type=positive_number, required=True, metavar="S",
                         help="least length of the held operating point")
    command.add_argument("--file", default="startup_noref.dat")
    command.add_argument("--hold-file", default="startup_noref_hold.dat")
    command.set_defaults(measure=startup_noref)

    command = commands.add_parser("noise", parents=[common, tones], help="DSB noise figure estimate")
    command.add_argument("--power", type=finite_number, required=True, metavar="DBM",
                         help="available RF power of the gain run")
    command.add_argument("--phases", type=positive_count, default=16)
    command.add_argument("--source", action="append", default=None, metavar="DEVICE",
                         help="a resistor of the frozen copy's RF source, once for each leg")
    command.add_argument("--bleed", default=r"onoise_n\.xfcore\.\w+\.nsg13_hv_pmos",
                         metavar="REGEX",
                         help="contributions of the bleed sources, the only MOS in the core")
    command.add_argument("--conv-file", default="noise_conv.dat")
    command.add_argument("--file", default="noise_devices.txt")
    command.set_defaults(measure=noise)

    # The pair's benches write the LO frequency into the record, so that a run at a band edge
    # is read at its own frequency.
    pair_oscillator = argparse.ArgumentParser(add_help=False)
    source = pair_oscillator.add_mutually_exclusive_group(required=True)
    source.add_argument("--lo", type=positive_number, metavar="HZ", help="LO frequency")
    source.add_argument("--lo-column", metavar="NAME", help="record column with the LO frequency")

    command = commands.add_parser("iq_conv", parents=[common, intermediate, pair_oscillator],
                                  help="conversion gain and quadrature of the I and Q paths")
    command.add_argument("--rf", type=positive_number, metavar="HZ",
                         help="RF frequency, by default one IF above the LO")
    command.add_argument("--file", default="iq_conv.dat")
    command.set_defaults(measure=iq_conv)

    command = commands.add_parser("iq_lo", parents=[pair_oscillator],
                                  help="LO quadrature at the quad bases of the I and Q cores")
    command.add_argument("--dir", default=argparse.SUPPRESS,
                         help="data folder, overrides SIGNOFF_DIR")
    command.add_argument("--start", type=finite_number, required=True, metavar="S",
                         help="window start")
    length = command.add_mutually_exclusive_group(required=True)
    length.add_argument("--stop", type=finite_number, metavar="S", help="window stop")
    length.add_argument("--periods", type=positive_count, metavar="N",
                        help="window length in LO periods")
    command.add_argument("--file", default="iq_lo.dat")
    command.set_defaults(measure=iq_lo)

    command = commands.add_parser("iq_compress", parents=[common, tones, oscillator, levels],
                                  help="gain compression of the I and Q paths")
    command.set_defaults(measure=iq_compress)

    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no data folder: set SIGNOFF_DIR or pass --dir")
        figures = arguments.measure(arguments, directory)
        pack_records(directory)
    except MeasureError as error:
        print(f"amrel.measure {arguments.command}: error: {error}", file=sys.stderr)
        return 1

    # Print nothing until every figure is known, so that a failure leaves no partial result.
    for name, value in figures:
        # A column name is no figure, so it goes without '=' and the sign-off does not judge it.
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {float(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
