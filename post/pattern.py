"""Bit errors, Q toggles and retention time of the pattern testbench."""

import argparse
import sys

import numpy as np

from waves import WaveError, Waves, data_file, supply

BITS = 16
STROBE_LEAD = 1e-9
RETENTION_WINDOW = 0.05
NAMES = (["clk", "sleep", "mark"] + [f"w{bit}" for bit in reversed(range(BITS))]
         + [f"q{bit}" for bit in reversed(range(BITS))]
         + [f"vvdd{segment}" for segment in reversed(range(4))] + [f"hdr_b{segment}" for segment in reversed(range(4))])


def word(waves, prefix, time, threshold):
    return [waves.at(f"{prefix}{bit}", time) > threshold for bit in range(BITS)]


def compare(waves, vdd):
    """Each read marked in the run, compared bit by bit at the strobe before the next edge."""
    half = vdd / 2
    edges = waves.crossings("clk", half)
    reads = [index for index, edge in enumerate(edges) if waves.at("mark", edge) > half]
    if not reads:
        raise WaveError("no marked read in the run")

    errors = 0
    toggles = []
    margin = np.inf
    for index in reads:
        if index + 1 >= len(edges):
            raise WaveError(f"the read at {edges[index]:.4g} s has no following edge to strobe against")
        strobe = edges[index + 1] - STROBE_LEAD
        expected = word(waves, "w", edges[index], half)
        before = word(waves, "q", edges[index], half)
        for bit in range(BITS):
            level = waves.at(f"q{bit}", strobe)
            errors += (level > half) != expected[bit]
            margin = min(margin, level - half if expected[bit] else half - level)
        after = word(waves, "q", strobe, half)
        toggles.append(sum(one != other for one, other in zip(before, after)))
    return len(reads), errors, min(toggles), margin


def retention_hold(waves, vdd, vret):
    """Shortest time that all four rails sat in retention before SLEEP fell, over the SLEEP pulses
    that end just ahead of a marked read (None without one). The power-up pulse is not one of them."""
    half = vdd / 2
    edges = waves.crossings("clk", half)
    rises = waves.crossings("sleep", half)
    falls = waves.crossings("sleep", half, rising=False)
    held = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise WaveError(f"SLEEP rises at {rise:.4g} s and never falls")
        following = edges[edges > later[0]]
        if not len(following) or waves.at("mark", following[0]) < half:
            continue
        inside = (waves.time >= rise) & (waves.time <= later[0])
        retained = np.ones(inside.sum(), bool)
        for segment in range(4):
            retained &= np.abs(waves[f"vvdd{segment}"][inside] - vret) <= RETENTION_WINDOW
            retained &= waves[f"hdr_b{segment}"][inside] > half
        times = waves.time[inside]
        if not retained[-1]:
            held.append(0.0)
            continue
        broken = np.nonzero(~retained)[0]
        start = times[broken[-1] + 1] if len(broken) else times[0]
        held.append(later[0] - start)
    return min(held) if held else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata output of benches/pattern.sp")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vret", type=float)
    parser.add_argument("--name", default="pattern.txt", help="file name in the run folder under signoff")
    args = parser.parse_args(argv)
    try:
        waves = Waves(data_file(args.file, args.name), NAMES)
        vdd, vret = supply("vdd", args.vdd), supply("vret", args.vret)
        reads, errors, toggles, margin = compare(waves, vdd)
        hold = retention_hold(waves, vdd, vret)
    except WaveError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(f"reads = {reads}")
    print(f"bits_correct = {reads * BITS - errors}")
    print(f"bit_errors = {errors}")
    print(f"toggles_min = {toggles}")
    print(f"strobe_margin_mv = {1000 * margin:.1f}")
    if hold is not None:
        print(f"retention_hold_ns = {1e9 * hold:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
