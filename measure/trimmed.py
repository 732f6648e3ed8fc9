# =============================================================================
# trimmed.py    trimmed output error and its drift over temperature
# =============================================================================

import re
import sys
from pathlib import Path

import numpy as np

from measure.samples import post_figures
from measure.settle import window_mean

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")
LINES = 7
CODES = 8
TARGET = 100e-9
TRIM_ERROR_MAX = 4.5

# A line is read only once it lies within a quarter of the final supply of
# either rail, and only while the supply is above three quarters of it. Any
# other point belongs to no code, so the supply ramp and every edge split the
# record into one run a code.
LOW, HIGH = 0.25, 0.75

# Each current is the mean over WINDOW, ending GUARD ahead of the end of its
# code. The mean over the first WINDOW of the code's last TAIL must lie
# within SETTLED of it.
WINDOW = 5e-6
GUARD = 0.5e-6
TAIL = 20e-6
SETTLED = 2e-4

# An output under 1 nA at any code has not started.
STARTED = 1e-9


def _pattern(low):
    return "".join("0" if line else "1" for line in low)


def held_codes(time, vdd, lines):
    """First and last time of the one run of each code on the lines."""
    supply = vdd[-1]
    if not supply > 0.5:
        raise ValueError(f"supply ends at {supply:.6g} V, no logic level")
    low = np.column_stack([line < LOW * supply for line in lines])
    high = np.column_stack([line > HIGH * supply for line in lines])
    decided = np.all(low | high, axis=1) & (vdd > HIGH * supply)

    # line k low while the code exceeds k
    count = low.sum(axis=1)
    thermometer = np.all(low == (np.arange(len(lines)) < count[:, None]), axis=1)
    wrong = np.flatnonzero(decided & ~thermometer)
    if len(wrong):
        point = wrong[0]
        raise ValueError(f"lines tn0..tn{len(lines) - 1} read {_pattern(low[point])} at "
                         f"{time[point]:g} s, which is no trim code")

    # runs of one code
    reading = np.where(decided, count, -1)
    breaks = np.flatnonzero(np.diff(reading)) + 1
    runs = {}
    for first, end in zip(np.concatenate(([0], breaks)), np.concatenate((breaks, [len(reading)]))):
        if reading[first] >= 0:
            runs.setdefault(int(reading[first]), []).append((float(time[first]),
                                                             float(time[end - 1])))

    held = {}
    for code in range(len(lines) + 1):
        found = runs.get(code, [])
        if len(found) != 1:
            raise ValueError(f"code {code} is held {len(found)} times, expected once")
        held[code] = found[0]
    return held


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def code_currents(raw):
    time = raw.finite("time")
    lines = [raw.finite(f"tn{line}") for line in range(LINES)]
    held = held_codes(time, raw.finite("vdd"), lines)
    for code, (first, last) in sorted(held.items()):
        if last - first < TAIL + GUARD:
            raise ValueError(f"code {code} is held {(last - first) * 1e6:.4g} us, under the "
                             f"{(TAIL + GUARD) * 1e6:g} us that its outputs are read over")

    currents = {}
    for output in OUTPUTS:
        signal = raw.finite(output)
        currents[output] = []
        for code in range(CODES):
            close = held[code][1] - GUARD
            value = window_mean(time, signal, close - WINDOW, close)
            if not value > STARTED:
                raise ValueError(f"{output} is {value * 1e9:.4g} nA at code {code}, never started")
            earlier = window_mean(time, signal, close - TAIL, close - TAIL + WINDOW)
            if abs(value - earlier) > SETTLED * value:
                raise ValueError(f"{output} moves {abs(value - earlier) * 1e9:.4g} nA over the last "
                                 f"{TAIL * 1e6:g} us of code {code}, not settled")
            currents[output].append(value)
    return currents


def error_pct(current):
    return 100 * abs(current - TARGET) / TARGET


def nearest_code(sink):
    return min(range(CODES), key=lambda code: abs(sink[code] - TARGET))


def trimmed_figures(raw):
    currents = code_currents(raw)
    code = nearest_code(currents["isnk0"])
    errors = [error_pct(currents[output][code]) for output in OUTPUTS]
    figures = [("error_pct", errors[0]), ("output_error_pct", max(errors)), ("code", code)]
    figures += [(f"{output}_code{index}_na", currents[output][index] * 1e9)
                for output in OUTPUTS for index in range(CODES)]
    return figures


# -----------------------------------------------------------------------------
# Samples over temperature
# -----------------------------------------------------------------------------

TRIM_TEMP = 27.0

USAGE = ("usage: python3 -m measure.trimmed drift BENCH_FOLDER CORNER\n"
         "       python3 -m measure.trimmed search BENCH_FOLDER CORNER TEMP")

_RUN = re.compile(r"^(?P<corner>\w+)_temp_(?P<temp>-?[0-9.]+)_sample_(?P<sample>[0-9]+)$")


def logged_currents(folder):
    """Each output's current at each code, from the post output of one run."""
    log = Path(folder) / "post.log"
    pairs, other = post_figures(folder)
    figures = dict(pairs)

    currents = {}
    for output in OUTPUTS:
        names = [f"{output}_code{code}_na" for code in range(CODES)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{log}: {other[-1] if other else f'no figure {missing[0]}'}")
        currents[output] = [figures[name] * 1e-9 for name in names]
    return currents


def corner_runs(bench_folder, corner):
    """Run folders of one corner by temperature, then by sample."""
    runs = {}
    for path in Path(bench_folder).iterdir():
        match = _RUN.match(path.name)
        if match and match["corner"] == corner and path.is_dir():
            runs.setdefault(float(match["temp"]), {})[int(match["sample"])] = path
    if not runs:
        raise ValueError(f"{bench_folder}: no sample of corner {corner}")
    return runs


def _errors(currents, code):
    errors = [error_pct(currents[output][code]) for output in OUTPUTS]
    return errors[0], max(errors)


def _read(runs, temp, sample):
    folder = runs[temp].get(sample)
    if folder is None:
        raise ValueError(f"no run of sample {sample} at {temp:g} C")
    return logged_currents(folder)


def _worst(rows, column):
    value, sample = max((row[column], sample) for sample, row in rows.items())
    return f"{value:.2f} % (sample {sample})"


def _histogram(codes):
    return " ".join(f"{code}:{codes.count(code)}" for code in range(CODES))


def drift(bench_folder, corner, trim_temp=TRIM_TEMP):
    runs = corner_runs(bench_folder, corner)
    if trim_temp not in runs:
        raise ValueError(f"{bench_folder}: no run of corner {corner} at {trim_temp:g} C")
    temps = sorted(runs)
    samples = sorted(set().union(*runs.values()))

    # each sample's code at the trim temperature, held at every temperature
    print(f"== {corner}: trimmed on isnk0 at {trim_temp:g} C, held at that code at "
          f"{', '.join(f'{temp:g}' for temp in temps)} C; error against 100 nA in %")
    print(f"{'sample':>6} {'code':>4}" + "".join(f" {f'isnk0 {temp:g}C':>10} {f'worst {temp:g}C':>10}"
                                           for temp in temps))
    rows, codes, failed = {}, [], []
    for sample in samples:
        try:
            code = nearest_code(_read(runs, trim_temp, sample)["isnk0"])
            row = {}
            for temp in temps:
                row[temp, 0], row[temp, 1] = _errors(_read(runs, temp, sample), code)
        except ValueError as error:
            print(f"{sample:>6} FAILED {error}")
            failed.append(sample)
            continue
        rows[sample] = row
        codes.append(code)
        print(f"{sample:>6} {code:>4}" + "".join(f" {row[temp, 0]:10.2f} {row[temp, 1]:10.2f}"
                                               for temp in temps))

    # extremes at each temperature
    if rows:
        print(f"{corner}: codes at {trim_temp:g} C {_histogram(codes)}")
        for temp in temps:
            over = sum(row[temp, 0] > TRIM_ERROR_MAX for row in rows.values())
            print(f"{corner} at {temp:g} C: isnk0 error up to {_worst(rows, (temp, 0))}, every "
                  f"output up to {_worst(rows, (temp, 1))}, isnk0 over {TRIM_ERROR_MAX:g} % in "
                  f"{over} of {len(rows)}")
    print(f"{corner}: {len(samples)} samples, {len(failed)} without figures")
    return 1 if failed else 0


def search(bench_folder, corner, temp):
    runs = corner_runs(bench_folder, corner)
    if temp not in runs:
        raise ValueError(f"{bench_folder}: no run of corner {corner} at {temp:g} C")

    # the code nearest 100 nA at this temperature
    print(f"== {corner} at {temp:g} C: code searched on isnk0 at {temp:g} C; error against "
          f"100 nA in %")
    print(f"{'sample':>6} {'code':>4} {'isnk0':>8} {'worst':>8}  state")
    rows, codes, outside, failed = {}, [], [], []
    for sample in sorted(runs[temp]):
        try:
            currents = logged_currents(runs[temp][sample])
        except ValueError as error:
            print(f"{sample:>6} FAILED {error}")
            failed.append(sample)
            continue
        code = nearest_code(currents["isnk0"])
        rows[sample] = _errors(currents, code)
        codes.append(code)
        state = "within"
        if rows[sample][0] > TRIM_ERROR_MAX:
            state = "OUTSIDE"
            outside.append(sample)
        print(f"{sample:>6} {code:>4} {rows[sample][0]:8.2f} {rows[sample][1]:8.2f}  {state}")

    if rows:
        print(f"{corner} at {temp:g} C: codes {_histogram(codes)}, isnk0 error up to "
              f"{_worst(rows, 0)}, every output up to {_worst(rows, 1)}")
    print(f"{corner} at {temp:g} C: outside {TRIM_ERROR_MAX:g} %: "
          f"{', '.join(f'sample {sample}' for sample in outside) or 'none'}; "
          f"without figures: {', '.join(f'sample {sample}' for sample in failed) or 'none'}")
    return 1 if failed else 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not ((len(argv) == 3 and argv[0] == "drift") or (len(argv) == 4 and argv[0] == "search")):
        print(USAGE, file=sys.stderr)
        return 2

    try:
        if argv[0] == "drift":
            return drift(argv[1], argv[2])
        try:
            temp = float(argv[3])
        except ValueError:
            raise ValueError(f"temperature '{argv[3]}' is not a number") from None
        return search(argv[1], argv[2], temp)
    except (OSError, ValueError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
