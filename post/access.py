"""Access time, wake margin and bitline split of the access testbench, for every marked access."""

import argparse
import sys

import numpy as np

from waves import WaveError, Waves, data_file, marked_accesses, supply

BITS, WORDS, SEGMENTS = 16, 16, 4
RETENTION_WINDOW = 0.05
NAMES = (["clk", "sleep", "we", "a3", "a2", "a1", "a0", "mark", "sae"]
         + [f"w{bit}" for bit in reversed(range(BITS))] + [f"q{bit}" for bit in reversed(range(BITS))]
         + [f"vvdd{segment}" for segment in reversed(range(SEGMENTS))]
         + [f"hdr_b{segment}" for segment in reversed(range(SEGMENTS))]
         + [f"wl{row}" for row in reversed(range(WORDS))]
         + [f"bl{bit}" for bit in reversed(range(BITS))] + [f"blb{bit}" for bit in reversed(range(BITS))])


def settle_time(waves, name, target, vdd, start, stop):
    """Time after which the signal stays within 10 % of the target rail up to stop; stop itself
    for a signal that is not there by then, since it never became valid in the cycle."""
    inside = (waves.time >= start) & (waves.time <= stop)
    times, values = waves.time[inside], waves[name][inside]
    band = np.abs(values - target) <= 0.1 * vdd
    if not band[-1]:
        return stop
    outside = np.nonzero(~band)[0]
    if not len(outside):
        return start
    last = outside[-1]
    level = target - 0.1 * vdd if target > vdd / 2 else target + 0.1 * vdd
    before, after = values[last] - level, values[last + 1] - level
    return times[last] + (times[last + 1] - times[last]) * (-before / (after - before))


def measure(waves, vdd, vret):
    half = vdd / 2
    results = []
    for edge, stop, address, write in marked_accesses(waves, vdd):
        segment = address // (WORDS // SEGMENTS)
        sleeping = waves.at("sleep", edge) > half

        rail, gate = waves.at(f"vvdd{segment}", edge), waves.at(f"hdr_b{segment}", edge)
        if abs(rail - vret) > RETENTION_WINDOW or gate < 0.9 * vdd:
            raise WaveError(f"the access at {edge:.4g} s does not start from retention: "
                            f"VVDD{segment} {rail:.3f} V, HDR_B{segment} {gate:.3f} V")

        awake = waves.first_crossing(f"vvdd{segment}", 0.9 * vdd, True, edge, stop)
        wordline = waves.first_crossing(f"wl{address}", half, True, edge, stop)
        inside = (waves.time >= edge) & (waves.time <= stop)
        idle = min(waves[f"hdr_b{other}"][inside].min() for other in range(SEGMENTS) if other != segment)
        result = {"edge": edge, "write": write, "sleeping": sleeping, "address": address,
                  "margin": wordline - awake, "idle_header": idle / vdd}

        if not write:
            expected = [waves.at(f"w{bit}", edge) > half for bit in range(BITS)]
            result["toggled"] = sum((waves.at(f"q{bit}", edge) > half) != expected[bit] for bit in range(BITS))
            result["errors"] = sum((waves.at(f"q{bit}", stop) > half) != expected[bit] for bit in range(BITS))
            result["access"] = max(settle_time(waves, f"q{bit}", vdd * expected[bit], vdd, edge, stop)
                                   for bit in range(BITS)) - edge
            sense = waves.first_crossing("sae", half, True, edge, stop)
            result["split"] = min(abs(waves.at(f"bl{bit}", sense) - waves.at(f"blb{bit}", sense))
                                  for bit in range(BITS))
            release = waves.first_crossing("sae", half, False, sense, stop)
            result["sense_hold"] = release - (edge + result["access"])
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata output of benches/access.sp")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vret", type=float)
    args = parser.parse_args(argv)
    try:
        waves = Waves(data_file(args.file, "access.txt"), NAMES)
        results = measure(waves, supply("vdd", args.vdd), supply("vret", args.vret))
    except WaveError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1

    reads = [result for result in results if not result["write"]]
    writes = [result for result in results if result["write"]]
    if not reads or not writes:
        print("access: the run needs marked reads and writes", file=sys.stderr)
        return 1
    for result in results:
        kind = "write" if result["write"] else "read"
        mode = "sleep_high" if result["sleeping"] else "sleep_low"
        line = f"{kind} word {result['address']} with SLEEP {'high' if result['sleeping'] else 'low'}:"
        line += f" wake margin {1e12 * result['margin']:.0f} ps"
        if not result["write"]:
            line += (f", access {1e9 * result['access']:.3f} ns, split at SAE {1000 * result['split']:.0f} mV,"
                     f" Q settled {1e12 * result['sense_hold']:.0f} ps before SAE falls")
        print(line)
        print(f"wake_margin_{kind}{result['address']}_{mode}_ps = {1e12 * result['margin']:.1f}")
    print(f"t_access_ns = {1e9 * max(result['access'] for result in reads):.4f}")
    print(f"wake_margin_ps = {1e12 * min(result['margin'] for result in results):.1f}")
    print(f"dv_sae_mv = {1000 * min(result['split'] for result in reads):.1f}")
    print(f"read_errors = {sum(result['errors'] for result in reads)}")
    print(f"sae_hold_ps = {1e12 * min(result['sense_hold'] for result in reads):.1f}")
    print(f"idle_header_pct = {100 * min(result['idle_header'] for result in results):.2f}")
    print(f"toggles_min = {min(result['toggled'] for result in reads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
