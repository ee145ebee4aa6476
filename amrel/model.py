import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from time import monotonic

import numpy as np
from scipy import optimize

from amrel import measure
from amrel.measure import MeasureError

RF_FREQUENCY = 60e9
LO_FREQUENCY = 59.9e9
IF_FREQUENCY = 100e6
TWO_TONE_HIGH = 60.01e9

CONV_WINDOW = (5e-9, 15e-9)
GM_WINDOW = (1e-9, 1.5e-9)
LO_WINDOW = (3e-9, 3e-9 + 60 / LO_FREQUENCY)
TWO_TONE_WINDOW = (5e-9, 105e-9)

LOAD_OHMS = 2e3
LOAD_FARADS = 0.5e-12

GM_LEVELS_MIN = 3
GM_AMPLITUDE_STEP = 1.2
GM_AGREEMENT = 0.05
LO_POLE_RANGE = (0.5, 100)  # times the LO frequency

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
MODEL_CARD = "amrel_fit"
MODEL_STEP_FRACTION = 0.25


class ModelError(RuntimeError):
    pass


# DECKS AND RUNS

class Runner:
    def __init__(self, root, directory, header, netlist):
        self.root = root
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.seconds = {}

    def compose(self, deck, card=None):
        deck = os.path.join(self.root, deck)
        with open(deck, encoding="utf-8") as handle:
            lines = handle.read().splitlines()

        composed = [lines[0], f".include {self.header}"]
        if card is None:
            composed.append(f".include {self.netlist}")
        else:
            composed += card

        for line in lines[1:]:
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                target = os.path.normpath(os.path.join(os.path.dirname(deck), fields[1]))
                # the model stands in for the whole circuit's top level
                if card is not None and target.endswith(os.path.join("design", "amrel.spice")):
                    continue
                composed.append(f".include {target}")
            else:
                composed.append(line)

        # The header's parameters are repeated last, as signoff does in its own decks, so that
        # a parameter of the run (b, say) overrides the default in the top level.
        with open(self.header, encoding="utf-8") as handle:
            parameters = [line for line in handle.read().splitlines() if line.lower().startswith(".param")]
        ends = [index for index, line in enumerate(composed) if line.strip().lower() == ".end"]
        at = ends[-1] if ends else len(composed)
        composed[at:at] = parameters
        return "\n".join(composed) + "\n"

    def run(self, name, deck, card=None, osdi=None, step_fraction=None):
        folder = os.path.join(self.directory, name)
        os.makedirs(folder, exist_ok=True)
        text = self.compose(deck, card)
        if step_fraction is not None:
            text = with_step(text, step_fraction, name)
        with open(os.path.join(folder, "run.sp"), "w", encoding="utf-8") as handle:
            handle.write(text)

        # the kit's init, one thread, and the model's library where it is used
        kit_init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        shutil.copyfile(kit_init, os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, ".spiceinit"), "a", encoding="utf-8") as handle:
            handle.write("\nset num_threads=1\n")
            if osdi:
                handle.write(f"osdi '{osdi}'\n")

        environment = dict(os.environ, PDK="ihp-sg13g2")
        started = monotonic()
        with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as log:
            result = subprocess.run(
                ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                env=environment, check=False,
            )
        self.seconds[name] = monotonic() - started
        with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
            text = handle.read()
        if result.returncode != 0:
            raise ModelError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if errors:
            raise ModelError(f"{name}: ngspice reported '{errors[0].strip()}', see {folder}/run.log")
        return folder, printed_values(text)


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def take(values, name, where):
    if name not in values:
        raise ModelError(f"{where}: the run printed no {name}")
    value = values[name]
    if not math.isfinite(value):
        raise ModelError(f"{where}: {name} is {value}")
    return value


def complex_value(values, name, where):
    return complex(take(values, f"{name}_re", where), take(values, f"{name}_im", where))


TSTEP = re.compile(r"^\.param\s+tstep\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def with_step(text, fraction, where):
    """The composed deck with its step, the last .param tstep, scaled by fraction."""
    steps = TSTEP.findall(text)
    if not steps:
        raise ModelError(f"{where}: the deck sets no .param tstep to scale")
    step = spice_number(steps[-1]) * fraction
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(lines)
    lines[at:at] = [f".param tstep={step:.6g}"]
    return "\n".join(lines) + "\n"


def spice_number(text):
    text = text.lower()
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def records(folder, prefix):
    found = {}
    for name in sorted(os.listdir(folder)):
        if name.startswith(prefix + "_") and name.endswith(".dat"):
            found[spice_number(name[len(prefix) + 1:-4])] = measure.read_record(os.path.join(folder, name))
    if not found:
        raise ModelError(f"{folder}: no {prefix}_*.dat records")
    return found


# BLOCK FITS

def fit_ports(values, where):
    """Port admittances, pin and supply currents, IF load and follower."""
    fit = {}
    omega_rf = 2 * math.pi * RF_FREQUENCY
    omega_lo = 2 * math.pi * LO_FREQUENCY
    omega_if = 2 * math.pi * IF_FREQUENCY

    # RF and LO ports
    for port, omega in (("rf", omega_rf), ("lo", omega_lo)):
        admittance = 1 / complex_value(values, f"z_{port}", where)
        if admittance.real <= 0 or admittance.imag < 0:
            raise ModelError(f"{where}: the {port} port admittance {admittance:.4g} S is not an RC")
        fit[f"g_{port}"] = admittance.real
        fit[f"c_{port}"] = admittance.imag / omega

    # reference pin and supply
    fit["r_ref"] = take(values, "iref_v", where) / take(values, "pin_a", where)
    fit["i_supply"] = take(values, "supply_a", where)
    fit["v_out"] = take(values, "out_v", where)

    # load at the quad collectors, IF buffer input included
    admittance = 1 / complex_value(values, "z_mix", where)
    if admittance.real <= 0 or admittance.imag < 0:
        raise ModelError(f"{where}: the IF load admittance {admittance:.4g} S is not an RC")
    fit["r_load"] = 1 / admittance.real
    fit["c_load"] = admittance.imag / omega_if

    # followers: open-circuit gain and the output resistance that the next stage loads
    loaded = complex_value(values, "a_loaded", where)
    unloaded = complex_value(values, "a_open", where)
    load = 1 / (1 / LOAD_OHMS + 1j * omega_if * LOAD_FARADS)
    # |unloaded| |load| / |load + r_out| = |loaded|, for a real r_out
    fit["gain_follower"] = abs(unloaded)
    reach = abs(unloaded) * abs(load) / abs(loaded)
    if reach <= abs(load.imag):
        raise ModelError(f"{where}: the loaded follower gain {abs(loaded):.4g} exceeds what a resistive output allows")
    fit["r_out"] = -load.real + math.sqrt(reach**2 - load.imag**2)
    if fit["r_out"] <= 0:
        raise ModelError(f"{where}: the follower output resistance {fit['r_out']:.4g} ohm is not positive")
    return fit


def small_signal_gm(values, where):
    """Gm at the RF band from the AC runs: the static quad's Norton current per port volt."""
    out = complex_value(values, "v_out", where)
    impedance = complex_value(values, "z_out", where)
    if impedance == 0:
        raise ModelError(f"{where}: the output impedance at the quad collectors is zero")
    return abs(out / impedance), impedance


def fit_transconductor(gm_records, impedance, where):
    """Odd polynomial a1 v + a3 v^3 + a5 v^5 from the static quad's 60 GHz current over RF amplitude."""
    if len(gm_records) < GM_LEVELS_MIN:
        raise ModelError(f"{where}: {len(gm_records)} RF levels, fewer than {GM_LEVELS_MIN}")
    amplitudes, gains = [], []
    for level, record in sorted(gm_records.items()):
        missing = [name for name in ("time", "vrf", "vmix") if name not in record]
        if missing:
            raise ModelError(f"{where}: the record of level {level:g} has no {', '.join(missing)}")
        time = record["time"]
        port = abs(measure.tone(time, record["vrf"], RF_FREQUENCY, *GM_WINDOW))
        current = abs(measure.tone(time, record["vmix"], RF_FREQUENCY, *GM_WINDOW) / impedance)
        if port == 0:
            raise ModelError(f"{where}: an RF level gave no tone at the port")
        amplitudes.append(port)
        gains.append(current / port)
    order = np.argsort(amplitudes)
    amplitudes, gains = np.array(amplitudes)[order], np.array(gains)[order]
    if np.any(amplitudes[1:] < GM_AMPLITUDE_STEP * amplitudes[:-1]):
        listed = ", ".join(f"{amplitude:.4g}" for amplitude in amplitudes)
        raise ModelError(f"{where}: the port amplitudes ({listed} V) are not {GM_AMPLITUDE_STEP} times apart")

    # describing function of the odd polynomial: a1 + 3/4 a3 A^2 + 5/8 a5 A^4
    rows = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes**2, 0.625 * amplitudes**4])
    (a1, a3, a5), *_ = np.linalg.lstsq(rows, gains, rcond=None)
    if a1 <= 0:
        raise ModelError(f"{where}: the fitted small-signal Gm {a1:.4g} S is not positive")
    worst = float(np.max(np.abs(rows @ [a1, a3, a5] - gains)) / a1)
    return {"a1": a1, "a3": a3, "a5": a5}, amplitudes, gains, worst


def check_small_signal(a1, ac_a1, where):
    """The transient's a1 and the AC run's Gm are one quantity measured twice."""
    if abs(a1 / ac_a1 - 1) > GM_AGREEMENT:
        raise ModelError(
            f"{where}: the transient's small-signal Gm {a1:.4g} S and the AC run's "
            f"{ac_a1:.4g} S differ by more than {GM_AGREEMENT:.0%}"
        )


def harmonic(amplitude, knee, order):
    """Peak of one odd harmonic of tanh(amplitude sin(theta) / knee), per unit, with its sign."""
    theta = (np.arange(512) + 0.5) * 2 * np.pi / 512
    return 2 * np.mean(np.tanh(amplitude * np.sin(theta) / knee) * np.sin(order * theta))


def drive_filter(frequency, pole):
    """Magnitude of the two equal real poles between the limiter and the quad bases."""
    return 1 / (1 + (frequency / pole) ** 2)


def fit_limiter(lo_records, where):
    """LO limiter v_limit tanh(v_lo / v_knee) and its two poles, from the quad base swing and third harmonic."""
    port, base, third = [], [], []
    for level, record in sorted(lo_records.items()):
        missing = [name for name in ("time", "vlo", "vq") if name not in record]
        if missing:
            raise ModelError(f"{where}: the record of level {level:g} has no {', '.join(missing)}")
        time = record["time"]
        port.append(abs(measure.tone(time, record["vlo"], LO_FREQUENCY, *LO_WINDOW)))
        base.append(abs(measure.tone(time, record["vq"], LO_FREQUENCY, *LO_WINDOW)))
        third.append(abs(measure.tone(time, record["vq"], 3 * LO_FREQUENCY, *LO_WINDOW)))
    port, base, third = np.array(port), np.array(base), np.array(third)
    if np.any(base <= 0) or np.any(third <= 0):
        raise ModelError(f"{where}: a level gave no fundamental or no third harmonic at the quad bases")

    # swing and knee from the fundamental
    def error(parameters):
        limit, knee = np.exp(parameters)
        return np.log([limit * harmonic(x, knee, 1) for x in port]) - np.log(base)

    start = np.log([base[-1] * 1.2, port[-1]])
    result = optimize.least_squares(error, start)
    if not result.success:
        raise ModelError(f"{where}: the limiter fit did not converge: {result.message}")
    limit, knee = np.exp(result.x)
    worst = float(np.max(np.abs(result.fun)))

    # The poles only shape the harmonics, so they are fitted to the third harmonic's share of the
    # fundamental, and the swing is raised by what they take from the fundamental.
    shares = np.array([abs(harmonic(x, knee, 3) / harmonic(x, knee, 1)) for x in port])

    def harmonic_error(parameters):
        pole = np.exp(parameters[0])
        passed = drive_filter(3 * LO_FREQUENCY, pole) / drive_filter(LO_FREQUENCY, pole)
        return np.log(shares * passed) - np.log(third / base)

    bounds = np.log([LO_POLE_RANGE[0] * LO_FREQUENCY, LO_POLE_RANGE[1] * LO_FREQUENCY])
    result = optimize.least_squares(harmonic_error, [np.mean(bounds)], bounds=bounds)
    if not result.success:
        raise ModelError(f"{where}: the LO drive's pole fit did not converge: {result.message}")
    pole = float(np.exp(result.x[0]))
    harmonic_worst = float(np.max(np.abs(result.fun)))
    fit = {"v_limit": limit / drive_filter(LO_FREQUENCY, pole), "v_knee": knee, "lo_pole": pole}
    return fit, port, base, worst, harmonic_worst


def switching_curve(text, where):
    """Offsets of the quad bases and the RF transfer at each, from the gm run's log."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["switching"]:
            if len(fields) != 4:
                raise ModelError(f"{where}: cannot read the switching line {line.strip()!r}")
            try:
                offset, real, imaginary = (float(field) for field in fields[1:])
            except ValueError:
                raise ModelError(f"{where}: cannot read the switching line {line.strip()!r}") from None
            points.append((offset, complex(real, imaginary)))
    if len(points) < 8:
        raise ModelError(f"{where}: the run gave {len(points)} switching points, fewer than 8")
    offsets = np.array([offset for offset, _ in points])
    transfer = np.array([value for _, value in points])
    return offsets, transfer


def log_cosh(value):
    magnitude = np.abs(value)
    return magnitude + np.log1p(np.exp(-2 * magnitude)) - math.log(2)


def steering(ratio, sharpness):
    """Quad steering against base offset over v_switch: linear within +-1, its ends rounded by sharpness."""
    return (log_cosh(sharpness * (ratio + 1)) - log_cosh(sharpness * (ratio - 1))) / (2 * sharpness)


def fit_switching(offsets, transfer, where):
    """Quad switching voltage and sharpness from transfer = swing steering((offset - centre) / v_switch)."""
    # the transfer turns over at zero offset, so it is read along its largest value's phase
    reference = transfer[np.argmax(np.abs(transfer))]
    output = (transfer * np.conj(reference)).real / abs(reference)
    output = output * np.sign(output[np.argmax(offsets)])

    def error(parameters):
        swing, v_switch, sharpness, centre = parameters
        return swing * steering((offsets - centre) / v_switch, sharpness) - output

    start = [float(np.max(np.abs(output))), 0.1, 3.0, 0.0]
    result = optimize.least_squares(error, start, bounds=([0, 1e-3, 0.3, -0.1], [np.inf, 1.0, 50.0, 0.1]))
    if not result.success:
        raise ModelError(f"{where}: the switching fit did not converge: {result.message}")
    swing, v_switch, sharpness, _ = result.x
    worst = float(np.max(np.abs(result.fun)) / swing)
    return {"v_switch": v_switch, "sharpness": sharpness}, worst


# MODEL RUNS

def model_card(fit):
    names = [
        "g_rf", "c_rf", "g_lo", "c_lo", "r_ref", "i_supply", "v_limit", "v_knee", "lo_pole", "v_switch", "sharpness",
        "a1", "a3", "a5", "r_load", "c_load", "gain_follower", "r_out", "v_out",
    ]
    card = [f".model {MODEL_CARD} amrel_model"]
    card += [f"+ {name}={fit[name]:.9g}" for name in names]
    card += [
        ".subckt amrel vdd vss rf_p rf_n lo_p lo_n if_p if_n iref",
        f"nmodel vdd vss rf_p rf_n lo_p lo_n if_p if_n iref {MODEL_CARD}",
        ".ends",
    ]
    return card


def conversion(folder):
    record = measure.read_record(os.path.join(folder, "conv.dat"))
    gain, rf_peak, _ = measure.conversion(
        os.path.join(folder, "conv.dat"), record, RF_FREQUENCY, IF_FREQUENCY, *CONV_WINDOW
    )
    return gain, rf_peak, len(record["time"])


def two_tone_intercept(folder):
    levels, fundamentals, products, points = [], [], [], 0
    for level, record in sorted(records(folder, "twotone").items()):
        points += len(record["time"])
        tones = measure.two_tone(
            record["time"], record["vif"], IF_FREQUENCY, TWO_TONE_HIGH - LO_FREQUENCY, *TWO_TONE_WINDOW
        )
        levels.append(level)
        fundamentals.append((tones["low"], tones["high"]))
        products.append((tones["product_low"], tones["product_high"]))
    return measure.intercept(levels, fundamentals, products), points


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the AMREL model from block runs and run it")
    parser.add_argument("--osdi", default="build/model/amrel.osdi")
    parser.add_argument("--no-two-tone", action="store_true", help="skip the model's two-tone run")
    arguments = parser.parse_args(argv)

    root = os.getcwd()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"model: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 2
    osdi = os.path.abspath(arguments.osdi)
    if not os.path.isfile(osdi):
        print(f"model: no compiled model at {osdi}; run make model", file=sys.stderr)
        return 2

    runner = Runner(root, directory, header, netlist)
    try:
        figures = run_all(runner, osdi, arguments)
    except (ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def run_all(runner, osdi, arguments):
    points = {}

    # ports, load and followers
    _, values = runner.run("ports", "bench/model/ports.spice")
    fit = fit_ports(values, "ports")

    # transconductor and switching through the static quad
    folder, values = runner.run("gm", "bench/model/gm.spice")
    ac_a1, impedance = small_signal_gm(values, "gm")
    gm_records = records(folder, "gm")
    points["gm"] = sum(len(record["time"]) for record in gm_records.values())
    transconductor, _, _, gm_error = fit_transconductor(gm_records, impedance, "gm")
    check_small_signal(transconductor["a1"], ac_a1, "gm")
    fit.update(transconductor)
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as handle:
        offsets, transfer = switching_curve(handle.read(), "gm")
    switching, switching_error = fit_switching(offsets, transfer, "gm")
    fit.update(switching)

    # LO limiter
    folder, _ = runner.run("lo", "bench/model/lo.spice")
    lo_records = records(folder, "lo")
    points["lo"] = sum(len(record["time"]) for record in lo_records.values())
    limiter, _, _, limiter_error, harmonic_error = fit_limiter(lo_records, "lo")
    fit.update(limiter)

    # The fit is complete here, and nothing below flows back into it.
    card = model_card(fit)
    folder, _ = runner.run("conv_transistors", "bench/conv.spice")
    transistor_gain, transistor_rf, points["conv_transistors"] = conversion(folder)
    # The model's quad switches on a tanh that is sharper than the transistors', so its own
    # conversion takes a quarter of their step: its gain moved by 0.080 dB from 0.4 to 0.2 ps and
    # by 0.005 dB from 0.1 to 0.05 ps at fast, at about 2 s a run at 0.4 ps.
    folder, _ = runner.run("conv_model", "bench/conv.spice", card=card, osdi=osdi, step_fraction=MODEL_STEP_FRACTION)
    model_gain, model_rf, points["conv_model"] = conversion(folder)

    figures = [
        ("gain_error_db", abs(model_gain - transistor_gain)),
        ("model_gain_db", model_gain),
        ("transistor_gain_db", transistor_gain),
        ("rf_error_db", 20 * math.log10(model_rf / transistor_rf)),
        ("limiter_fit_error_db", 20 * math.log10(math.exp(limiter_error))),
        ("harmonic_fit_error_db", 20 * math.log10(math.exp(harmonic_error))),
        ("switching_fit_error", switching_error),
        ("gm_fit_error", gm_error),
        ("ac_a1", ac_a1),
    ]
    figures += [(f"fit_{name}", fit[name]) for name in sorted(fit)]

    # two tones through the model
    if not arguments.no_two_tone:
        folder, _ = runner.run("twotone_model", "bench/model/twotone.spice", card=card, osdi=osdi)
        iip3, points["twotone_model"] = two_tone_intercept(folder)
        figures.append(("iip3_dbm", iip3))

    figures += [(f"points_{name}", count) for name, count in points.items()]
    figures += [(f"seconds_{name}", seconds) for name, seconds in runner.seconds.items()]
    return figures


if __name__ == "__main__":
    sys.exit(main())
