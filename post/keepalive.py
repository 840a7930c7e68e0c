"""Figures of keepalive's Icarus benches, from the summary line that each log ends with."""

import re
import sys

SUMMARY = re.compile(r"(PASS|FAIL) (\w+)=(\d+) checks=(\d+)")


class LogError(ValueError):
    pass


def count(text, name, source="log"):
    """Return the figure NAME of one bench log.

    The log must hold exactly one line "PASS|FAIL NAME=N checks=M", with PASS only for N = 0
    and at least one check made.
    """
    lines = [line.strip() for line in text.splitlines() if line.startswith(("PASS", "FAIL"))]
    if len(lines) != 1:
        raise LogError(f"{source}: {len(lines)} summary lines, not one")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise LogError(f"{source}: unreadable summary '{lines[0]}'")
    verdict, printed, value, checks = match.groups()
    if printed != name:
        raise LogError(f"{source}: summary gives {printed}, not {name}")
    value, checks = int(value), int(checks)
    if checks == 0:
        raise LogError(f"{source}: the bench made no check")
    if (verdict == "PASS") != (value == 0):
        raise LogError(f"{source}: {verdict} with {name}={value}")
    return value


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: keepalive.py NAME LABEL=LOG...")
    name, runs = argv[0], argv[1:]
    total = 0
    figures = []
    for run in runs:
        label, _, path = run.partition("=")
        if not label or not path:
            raise SystemExit(f"not LABEL=LOG: {run}")
        try:
            with open(path) as log:
                value = count(log.read(), name, path)
        except (OSError, LogError) as error:
            raise SystemExit(f"keepalive.py: {error}")
        figures.append(f"{label}_{name} = {value}")
        total += value
    print("\n".join(figures))
    print(f"{name} = {total}")


if __name__ == "__main__":
    main(sys.argv[1:])
