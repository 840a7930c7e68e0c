"""Wake margin of the wake race testbench: for each marked access, the time from the accessed
segment's VVDD reaching 90 % of VDD to its wordline crossing 50 %, from whatever level the
sleeping rail stands at; and the bits of each marked read that do not match the word expected."""

import argparse
import sys

from waves import WaveError, Waves, data_file, marked_accesses, supply

BITS, WORDS, SEGMENTS = 16, 16, 4
NAMES = (["clk", "sleep", "we", "a3", "a2", "a1", "a0", "mark"]
         + [f"w{bit}" for bit in reversed(range(BITS))] + [f"q{bit}" for bit in reversed(range(BITS))]
         + [f"vvdd{segment}" for segment in reversed(range(SEGMENTS))]
         + [f"hdr_b{segment}" for segment in reversed(range(SEGMENTS))]
         + [f"wl{row}" for row in reversed(range(WORDS))])


def measure(waves, vdd):
    half = vdd / 2
    results = []
    for edge, stop, address, write in marked_accesses(waves, vdd):
        segment = address // (WORDS // SEGMENTS)

        # the segment must be asleep: its header off and its rail below the 90 % mark
        rail, gate = waves.at(f"vvdd{segment}", edge), waves.at(f"hdr_b{segment}", edge)
        if gate < 0.9 * vdd or rail >= 0.9 * vdd:
            raise WaveError(f"the access at {edge:.4g} s finds segment {segment} awake: "
                            f"VVDD{segment} {rail:.3f} V, HDR_B{segment} {gate:.3f} V")

        awake = waves.first_crossing(f"vvdd{segment}", 0.9 * vdd, True, edge, stop)
        wordline = waves.first_crossing(f"wl{address}", half, True, edge, stop)
        result = {"edge": edge, "write": write, "address": address, "rail": rail,
                  "margin": wordline - awake, "errors": 0}
        if not write:
            expected = [waves.at(f"w{bit}", edge) > half for bit in range(BITS)]
            result["errors"] = sum((waves.at(f"q{bit}", stop) > half) != expected[bit] for bit in range(BITS))
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata output of benches/wake_race.sp")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    try:
        waves = Waves(data_file(args.file, "wake_race.txt"), NAMES)
        results = measure(waves, supply("vdd", args.vdd))
    except WaveError as error:
        print(f"wake_race: {error}", file=sys.stderr)
        return 1

    if not any(result["write"] for result in results) or all(result["write"] for result in results):
        print("wake_race: the run needs marked reads and writes", file=sys.stderr)
        return 1
    for result in results:
        kind = "write" if result["write"] else "read"
        print(f"{kind} word {result['address']} at {1e9 * result['edge']:.1f} ns from VVDD"
              f" {result['rail']:.3f} V: wake margin {1e12 * result['margin']:.1f} ps")
    print(f"wake_margin_ps = {1e12 * min(result['margin'] for result in results):.1f}")
    print(f"read_errors = {sum(result['errors'] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
