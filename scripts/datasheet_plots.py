#!/usr/bin/env python3
"""Draw the datasheet's curves from signoff sim run folders (see the Makefile's datasheet target)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))
sys.path.insert(0, str(ROOT / "model"))

from bench import READ_SIGNALS  # noqa: E402
from snm import read_curve  # noqa: E402
from waves import Waves  # noqa: E402


def access(read, output, title):
    waves = Waves(read, READ_SIGNALS)
    window = (waves.time > 24.5e-9) & (waves.time < 29e-9)
    time = (waves.time[window] - 25e-9) * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("clk", "CLK"), ("hdr_b", "HDR_B3"), ("rail", "VVDD3"), ("wl", "WL15"),
                        ("sae", "SAE"), ("q0", "Q0")):
        axis.plot(time, waves[name][window], label=label, linewidth=1.2)
    axis.set_xlabel("time from the CLK edge (ns)")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, ncol=3, loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def butterflies(read_folder, hold_folder, output, title):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100, sharey=False)
    for axis, folder, name, label in ((axes[0], read_folder, "read_snm", "read, WL and BL at 1.08 V"),
                                      (axes[1], hold_folder, "hold_snm", "hold, cell supply at 0.65 V")):
        sweep, (qb, q) = read_curve(Path(folder) / f"{name}.qb.dat")
        axis.plot(sweep, q, linewidth=1.2, label="Q with QB forced")
        sweep, (qb, q) = read_curve(Path(folder) / f"{name}.q.dat")
        axis.plot(qb, sweep, linewidth=1.2, label="QB with Q forced")
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("QB (V)")
        axis.set_ylabel("Q (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", required=True, help="read.txt of the model bench")
    parser.add_argument("--read-snm", required=True, help="run folder of snm_read")
    parser.add_argument("--hold-snm", required=True, help="run folder of snm_hold")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    access(args.read, out / "access_from_retention.png",
           "read of word 15 from retention at tt, extracted column (model testbench)")
    butterflies(args.read_snm, args.hold_snm, out / "butterflies.png",
                "bitcell schematic at tt, nominal models (snm_read, snm_hold)")


if __name__ == "__main__":
    main()
