# =============================================================================
# edge.py    dip level at which the start-up's kick stops firing
# =============================================================================

"""Bisect bench brownout's dip level to 1 mV, at each corner, supply end and
dip length, for the highest level after which the 10 us ramp back still
fires the kick, and read the settling on both sides of that edge.

usage: python3 -m measure.edge OUT [-j N] [--schematic]

Each level is one `signoff sim` run of bench brownout, in OUT/CASE/LEVEL,
with the command that $SIGNOFF names (default signoff).
The kick has fired when the post step's kick_v of the 10 us ramp exceeds
KICK_V. A run that gives no figures stops the search with an error.
"""

import os
import shlex
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/spuribias.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLIES = ("1.62", "1.98")
TOFFS = ("200u", "2m")

# A kick lifts the core's PMOS gate drive 70 mV or more above its final
# value, and a loop that recovers on its own at most about 20 mV
# (make brownout, whole extracted IP).
KICK_V = 0.05

# The bracket: a dip to 0.5 V fires the kick, and one to 1.55 V does not.
# Settling is timed from the return through 1.62 V, so no dip stays above it.
LOW_MV = 500
HIGH_MV = 1550

USAGE = "usage: python3 -m measure.edge OUT [-j N] [--schematic]"


class EdgeError(RuntimeError):
    pass


def read_figures(text):
    """Figures of one brownout post log: name to list of values, in order."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            raise EdgeError(f"post log line '{line}' is not NAME = VALUE")
        try:
            figures.setdefault(name.strip(), []).append(float(value))
        except ValueError:
            raise EdgeError(f"post log line '{line}' has no number") from None
    return figures


def summarise(figures):
    """Worst settling of each ramp, and whether the fast ramp fired the kick."""
    settles, kicks = figures.get("settle_us", []), figures.get("kick_v", [])
    if len(settles) != 12 or len(kicks) != 2:
        raise EdgeError(f"post log has {len(settles)} settle_us and {len(kicks)} kick_v "
                        f"figures, not 12 and 2")
    return {"slow_us": max(settles[:6]), "fast_us": max(settles[6:]), "fires": kicks[1] > KICK_V}


def bisect(fires, low, high):
    """Highest integer level in [low, high) that fires, with fires(low) true
    and fires(high) false, assuming one edge between them."""
    while high - low > 1:
        middle = (low + high) // 2
        if fires(middle):
            low = middle
        else:
            high = middle
    return low, high


class Search:
    def __init__(self, out, jobs, schematic):
        self.out = Path(out)
        self.slots = threading.Semaphore(jobs)
        self.schematic = schematic

    def run(self, corner, supply, toff, level_mv):
        folder = self.out / f"{corner}_{supply}_{toff}" / f"{level_mv}mV"
        command = [*shlex.split(os.environ.get("SIGNOFF") or "signoff"), "sim", CONFIG, "brownout",
                   "--corner", corner,
                   "--at", f"vdd={supply}", "--at", f"vlow={level_mv / 1000:.3f}",
                   "--at", f"toff={toff}", "-j", "1", "--out", str(folder)]
        if self.schematic:
            command.append("--schematic")
        with self.slots:
            done = subprocess.run(command, capture_output=True, text=True)
        folder.mkdir(parents=True, exist_ok=True)
        (folder.parent / f"{level_mv}mV.log").write_text(done.stdout + done.stderr)
        logs = sorted(folder.glob("spec/brownout/*/post.log"))
        if len(logs) != 1 or not logs[0].read_text().strip():
            raise EdgeError(f"{folder}: no post figures (signoff exit {done.returncode})")
        return summarise(read_figures(logs[0].read_text()))

    def edge(self, corner, supply, toff):
        results = {}

        def fires(level_mv):
            results[level_mv] = self.run(corner, supply, toff, level_mv)
            return results[level_mv]["fires"]

        if not fires(LOW_MV):
            raise EdgeError(f"{corner} {supply} V {toff}: a dip to {LOW_MV} mV fires no kick")
        if fires(HIGH_MV):
            raise EdgeError(f"{corner} {supply} V {toff}: a dip to {HIGH_MV} mV still fires the kick")
        low, high = bisect(fires, LOW_MV, HIGH_MV)
        return low, results[low], results[high], max(r["fast_us"] for r in results.values())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    schematic = "--schematic" in argv
    argv = [arg for arg in argv if arg != "--schematic"]
    jobs = 8
    if "-j" in argv:
        index = argv.index("-j")
        try:
            jobs = int(argv[index + 1])
        except (IndexError, ValueError):
            print(USAGE, file=sys.stderr)
            return 2
        del argv[index:index + 2]
    if len(argv) != 1 or jobs < 1:
        print(USAGE, file=sys.stderr)
        return 2

    search = Search(argv[0], jobs, schematic)
    cases = [(corner, supply, toff) for corner in CORNERS for supply in SUPPLIES for toff in TOFFS]
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = [pool.submit(search.edge, *case) for case in cases]
        status, lines = 0, []
        for case, future in zip(cases, futures):
            label = "{}_vdd_{}_toff_{}".format(*case)
            try:
                level, fired, above, worst = future.result()
            except EdgeError as error:
                lines.append(f"{label:<32}  {error}")
                status = 1
                continue
            flag = "  over 100 us" if max(fired["fast_us"], above["fast_us"], worst) > 100 else ""
            lines.append(f"{label:<32}{level / 1000:9.3f}{fired['fast_us']:10.1f}"
                         f"{above['fast_us']:10.1f}{worst:10.1f}{above['slow_us']:10.1f}{flag}")

    print(f"{'case':<32}{'edge_v':>9}{'fires_us':>10}{'above_us':>10}{'worst_us':>10}{'slow_us':>10}")
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
