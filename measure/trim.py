# =============================================================================
# trim.py    trim steps, range and reset from the trim bench
# =============================================================================

import numpy as np

from measure.settle import window_mean

OUTPUTS = ("isnk0", "isrc0")
CODES = 8
RESET_CODE = 3

# Each current is the mean over WINDOW, ending GUARD ahead of the next load.
# It must lie within SETTLED of the mean over the window before, as a share
# of the output's current at the reset code.
WINDOW = 10e-6
GUARD = 1e-6
SETTLED = 2e-4

# An output under 1 nA at any code has not started.
STARTED = 1e-9

def rising_edges(time, signal, level):
    below = signal < level
    crossings = np.flatnonzero(below[:-1] & ~below[1:])
    edges = []
    for k in crossings:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        edges.append(float(time[k] + share * (time[k + 1] - time[k])))
    return edges


def _window(time, signal, end, earlier=0):
    close = end - GUARD - earlier * WINDOW
    return window_mean(time, signal, close - WINDOW, close)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def trim_figures(raw):
    time = raw.finite("time")
    load, rst_n = raw.finite("load"), raw.finite("rst_n")
    bits = [raw.finite(f"code{bit}") for bit in range(3)]

    # stimulus edges, at half the stimulus swing
    high = max(load.max(), rst_n.max())
    if not high > 0.5:
        raise ValueError(f"stimulus peaks at {high:.6g} V, no logic level")
    level = high / 2
    if rst_n[0] >= level:
        raise ValueError("rst_n is not asserted at the start")
    releases = rising_edges(time, rst_n, level)
    if len(releases) != 1:
        raise ValueError(f"rst_n rises {len(releases)} times, expected once")
    release = releases[0]
    loads = rising_edges(time, load, level)
    if len(loads) != CODES:
        raise ValueError(f"load rises {len(loads)} times, expected {CODES}")
    if loads[0] - GUARD - WINDOW < release:
        raise ValueError(f"first load at {loads[0]:g} s leaves no window after the "
                         f"reset release at {release:g} s")

    # code on the lines at each rising edge of load
    codes = []
    for edge in loads:
        codes.append(sum(int(np.interp(edge, time, bits[bit]) >= level) << bit
                         for bit in range(3)))
    if sorted(codes) != list(range(CODES)):
        raise ValueError(f"codes loaded {codes}, expected each of 0 to {CODES - 1} once")

    # each code held until the next load, the last until the end
    ends = loads[1:] + [float(time[-1]) + GUARD]
    for edge, end in zip(loads, ends):
        if end - GUARD - 2 * WINDOW < edge:
            raise ValueError(f"load at {edge:g} s leaves no window before {end - GUARD:g} s")

    currents = {}
    for output in OUTPUTS:
        signal = raw.finite(output)
        by_code = {code: _window(time, signal, end) for code, end in zip(codes, ends)}
        for code, value in sorted(by_code.items()):
            if not value > STARTED:
                raise ValueError(f"{output} is {value * 1e9:.4g} nA at code {code}, "
                                 f"never started")
        for code, end in zip(codes, ends):
            moved = abs(by_code[code] - _window(time, signal, end, earlier=1))
            if moved > SETTLED * by_code[RESET_CODE]:
                raise ValueError(f"{output} moves {moved * 1e9:.4g} nA over the last "
                                 f"{2 * WINDOW * 1e6:g} us at code {code}, not settled")
        currents[output] = [by_code[code] for code in range(CODES)]

    # reset release, against the instance held at the reset code
    after_reset = _window(time, raw.finite("isnk0"), loads[0])
    held = _window(time, raw.finite("isnk0_held"), loads[0])
    for name, value in (("isnk0 after reset", after_reset), ("isnk0 held", held)):
        if not value > STARTED:
            raise ValueError(f"{name} is {value * 1e9:.4g} nA, never started")

    figures = []
    for output in OUTPUTS:
        current = currents[output]
        reference = current[RESET_CODE]
        figures += [("step_pct", 100 * (current[code + 1] - current[code]) / reference)
                    for code in range(CODES - 1)]
    figures += [("code0_ratio", currents[output][0] / currents[output][RESET_CODE])
                for output in OUTPUTS]
    figures += [("code7_ratio", currents[output][CODES - 1] / currents[output][RESET_CODE])
                for output in OUTPUTS]
    figures.append(("reset_pct", 100 * abs(after_reset / held - 1)))
    return figures
