"""Figures of keepalive's Icarus benches, from the summary line that each log ends with."""

import re
import sys

SUMMARY = re.compile(r"(PASS|FAIL) (\w+)=(\d+) checks=(\d+)(?: expiry_accesses=(\d+))?")

# the functional bench also counts its accesses in an expiry cycle, and fails itself at none
COVERED = {"failures": "expiry_accesses"}


class LogError(ValueError):
    pass


def summary(text, name, source="log"):
    """Return the figure NAME of one bench log and its coverage count, None for a bench without one.

    The log must hold exactly one line "PASS|FAIL NAME=N checks=M", with PASS only for N = 0 and
    at least one check made. The bench of failures adds "expiry_accesses=K", and PASS needs K > 0.
    """
    lines = [line.strip() for line in text.splitlines() if line.startswith(("PASS", "FAIL"))]
    if len(lines) != 1:
        raise LogError(f"{source}: {len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise LogError(f"{source}: unreadable summary '{lines[0]}'")
    verdict, printed, value, checks, covered = match.groups()
    if printed != name:
        raise LogError(f"{source}: summary gives {printed}, not {name}")
    value, checks = int(value), int(checks)
    if checks == 0:
        raise LogError(f"{source}: the bench made no check")
    if (verdict == "PASS") != (value == 0):
        raise LogError(f"{source}: {verdict} with {name}={value}")
    if (covered is None) != (name not in COVERED):
        raise LogError(f"{source}: the summary of {name} " + ("lacks" if covered is None else "should not give")
                       + " a count of expiry-cycle accesses")
    if covered is not None and int(covered) == 0 and verdict == "PASS":
        raise LogError(f"{source}: PASS with no access in an expiry cycle")
    return value, None if covered is None else int(covered)


def count(text, name, source="log"):
    return summary(text, name, source)[0]


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: keepalive.py NAME LABEL=LOG...")
    name, runs = argv[0], argv[1:]
    total = 0
    figures, coverage = [], []
    for run in runs:
        label, _, path = run.partition("=")
        if not label or not path:
            raise SystemExit(f"not LABEL=LOG: {run}")
        try:
            with open(path) as log:
                value, covered = summary(log.read(), name, path)
        except (OSError, LogError) as error:
            raise SystemExit(f"keepalive.py: {error}")
        figures.append(f"{label}_{name} = {value}")
        total += value
        if covered is not None:
            figures.append(f"{label}_{COVERED[name]} = {covered}")
            coverage.append(covered)
    print("\n".join(figures))
    print(f"{name} = {total}")
    if coverage:
        print(f"{COVERED[name]} = {min(coverage)}")


if __name__ == "__main__":
    main(sys.argv[1:])
