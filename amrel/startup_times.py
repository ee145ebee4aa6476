import argparse
import sys
from pathlib import Path

import numpy as np

from amrel.measure import MeasureError, prefixed, period_peak, read_record, window_peaks

# A device counts as settled once the largest VCE of each LO period stays within SETTLED_V of
# the largest VCE of the record's last LO period.
SETTLED_V = 0.005


def times(path, frequency, until=None):
    record = read_record(path)
    keep = record["time"] <= until if until else np.ones(record["time"].size, bool)
    record = {name: values[keep] for name, values in record.items()}
    time = record["time"]
    vce = prefixed(record, "vce_", path)
    peaks = {name: period_peak(time, values, frequency) for name, values in vce.items()}
    worst = max(peaks, key=lambda name: peaks[name][0])
    peak, peak_time, _ = peaks[worst]

    # settling of every device's per-period peak
    settled_at, last_device = 0.0, None
    for name, values in vce.items():
        starts, peaks = window_peaks(time, values, frequency)
        away = np.nonzero(np.abs(peaks - peaks[-1]) > SETTLED_V)[0]
        if away.size and starts[away[-1]] + 1 / frequency > settled_at:
            settled_at, last_device = starts[away[-1]] + 1 / frequency, name
    return {
        "vce_max_v": peak,
        "vce_max_at": worst,
        "vce_max_time_ns": 1e9 * peak_time,
        "settled_ns": 1e9 * settled_at,
        "last_to_settle": last_device or "-",
        "record_ns": 1e9 * time[-1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m amrel.startup_times")
    parser.add_argument("--lo", type=float, default=59.9e9)
    parser.add_argument("--until", type=float, help="read the record up to this time only, in s")
    parser.add_argument("records", nargs="+", help="start-up records (startup.dat, .dat.gz, startup_noref.dat)")
    arguments = parser.parse_args(argv)
    print("| Record | Largest VCE (V) | Device | At (ns) | Settled within 5 mV (ns) | Last to settle | Length (ns) |")
    print("|---|---|---|---|---|---|---|")
    status = 0
    for path in arguments.records:
        try:
            found = times(Path(path.removesuffix(".gz")), arguments.lo, arguments.until)
        except MeasureError as error:
            print(f"| {path} | failed: {error} | | | | | |")
            status = 1
            continue
        print(f"| {path} | {found['vce_max_v']:.4f} | {found['vce_max_at']} | {found['vce_max_time_ns']:.2f} | "
              f"{found['settled_ns']:.2f} | {found['last_to_settle']} | {found['record_ns']:.1f} |")
    return status


if __name__ == "__main__":
    sys.exit(main())
