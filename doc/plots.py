# =============================================================================
# plots.py    datasheet curves from the tt bench runs
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.raw import read_raw

OUTPUTS = ("isnk0", "isnk1", "isnk2", "isnk3", "isrc0", "isrc1")


def powerup(runs, folder):
    raw = read_raw(runs / "spuribias.sim.powerup/spec/powerup/tt/powerup_fast.raw")
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for output in OUTPUTS:
        axis.plot(raw["time"] * 1e6, abs(raw[output]) * 1e9, label=output, linewidth=1)
    supply = axis.twinx()
    supply.plot(raw["time"] * 1e6, raw["vstim"], color="gray", linestyle="--", linewidth=1)
    supply.set_ylabel("supply (V)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("output current (nA)")
    axis.set_yscale("log")
    axis.set_ylim(1e-3, 2e3)
    axis.set_title("Power-up, 10 us ramp, tt, extracted core, start-up and cascode (bench powerup)", fontsize=9)
    axis.legend(fontsize=7, ncol=3, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "powerup_tt.png")


def drift(runs, folder):
    raw = read_raw(runs / "spuribias.sim.drift/spec/drift/tt_vdd_1.8/drift.raw")
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for output in OUTPUTS:
        axis.plot(raw.scale, raw[output] * 1e9, label=output, linewidth=1)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("output current (nA)")
    axis.set_title("Output current over temperature, tt, 1.8 V, extracted core, start-up and cascode (bench drift)", fontsize=9)
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "drift_tt.png")


if __name__ == "__main__":
    runs, folder = Path(sys.argv[1]), Path(sys.argv[2])
    powerup(runs, folder)
    drift(runs, folder)
