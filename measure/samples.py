# =============================================================================
# samples.py    power-up figures of each mismatch sample
# =============================================================================

import math
import re
import sys
from pathlib import Path

IOUT_MIN, IOUT_MAX = 70.0, 140.0
SETTLE_MAX = 100.0

USAGE = "usage: python3 -m measure.samples BENCH_FOLDER CORNER"

_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def post_figures(folder):
    """The figures of one run's post output, in order, and its other lines."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise ValueError(f"{log}: no post output")
    figures, other = [], []
    for line in log.read_text().splitlines():
        match = _FIGURE.match(line.strip())
        if not match:
            if line.strip():
                other.append(line.strip())
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{log}: unreadable figure '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}: figure '{line.strip()}' is not finite")
        figures.append((match.group(1), value))
    return figures, other


def sample_figures(folder):
    """Least and greatest output current and the longest settling of one run."""
    figures, _ = post_figures(folder)
    iout = [value for name, value in figures if name == "iout"]
    settle = [value for name, value in figures if name == "settle_us"]
    if not iout or not settle:
        raise ValueError(f"{Path(folder) / 'post.log'}: no iout or settle_us figure")
    return min(iout), max(iout), max(settle)


def sample_folders(bench_folder, corner):
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = []
    for path in Path(bench_folder).iterdir():
        match = pattern.match(path.name)
        if match and path.is_dir():
            found.append((int(match.group(1)), path))
    if not found:
        raise ValueError(f"{bench_folder}: no sample of corner {corner}")
    return [path for _, path in sorted(found)]


def started(least, greatest, settle):
    return IOUT_MIN <= least and greatest <= IOUT_MAX and settle <= SETTLE_MAX


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    bench_folder, corner = argv

    try:
        rows = [(path.name, *sample_figures(path)) for path in sample_folders(bench_folder, corner)]
    except (OSError, ValueError) as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1

    # one line a sample, then the extremes over all of them
    print(f"{'sample':<24} {'least nA':>9} {'greatest nA':>12} {'settle us':>10}  state")
    for name, least, greatest, settle in rows:
        state = "started" if started(least, greatest, settle) else "FAILED"
        print(f"{name:<24} {least:9.2f} {greatest:12.2f} {settle:10.2f}  {state}")
    failed = sum(not started(*row[1:]) for row in rows)
    print(f"{corner}: {len(rows)} samples, current {min(r[1] for r in rows):.2f} to "
          f"{max(r[2] for r in rows):.2f} nA, longest settling {max(r[3] for r in rows):.2f} us, "
          f"{failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
