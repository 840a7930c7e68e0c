"""Transient waveforms written by ngspice's wrdata, and the few measures the testbenches share."""

import os

import numpy as np


class WaveError(ValueError):
    pass


def read_columns(path, columns, error=WaveError, header=False, least=2):
    """Rows of `columns` numbers from a wrdata file, as an array; a first line that is not
    numeric is skipped when `header` is set, and any other such line fails with `error`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from failure

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header and number == 1:
                continue
            raise error(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise error(f"{path}:{number}: expected {columns} columns, found {len(values)}")
        rows.append(values)
    if len(rows) < least:
        raise error(f"{path}: {len(rows)} points, at least {least} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: values that are not finite")
    return data


class Waves:
    """Named signals on one time axis, read from a wrdata file of (time, value) column pairs."""

    def __init__(self, path, names):
        data = read_columns(path, 2 * len(names))
        self.time = data[:, 0]
        if np.any(np.diff(self.time) < 0):
            raise WaveError(f"{path}: time runs backwards")
        self.signals = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}

    def __getitem__(self, name):
        return self.signals[name]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise WaveError(f"{name} is wanted at {time:.4g} s, outside the run")
        return float(np.interp(time, self.time, self.signals[name]))

    def crossings(self, name, level, rising=True, start=None, stop=None):
        """Times at which the signal passes the level in the given direction, linearly interpolated."""
        value = self.signals[name] - level
        if not rising:
            value = -value
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
        before, after = value[index], value[index + 1]
        times = self.time[index] + (self.time[index + 1] - self.time[index]) * (-before / (after - before))
        if start is not None:
            times = times[times >= start]
        if stop is not None:
            times = times[times <= stop]
        return times

    def first_crossing(self, name, level, rising, start, stop=None):
        found = self.crossings(name, level, rising, start, stop)
        if not len(found):
            raise WaveError(f"{name} never {'rises' if rising else 'falls'} through {level:.3g} V after {start:.4g} s")
        return float(found[0])


def marked_accesses(waves, vdd):
    """Each access that the run marks: its CLK edge, the next edge, its address and whether it
    writes, all read at the edge."""
    half = vdd / 2
    edges = waves.crossings("clk", half)
    marked = [index for index, edge in enumerate(edges) if waves.at("mark", edge) > half]
    if not marked:
        raise WaveError("no marked access in the run")
    accesses = []
    for index in marked:
        edge = edges[index]
        if index + 1 >= len(edges):
            raise WaveError(f"the access at {edge:.4g} s has no following edge")
        address = sum((waves.at(f"a{bit}", edge) > half) << bit for bit in range(4))
        accesses.append((edge, edges[index + 1], address, waves.at("we", edge) > half))
    return accesses


def supply(name, given):
    """A supply level from the command line, else from signoff's environment."""
    if given is not None:
        return given
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise WaveError(f"no {name}: pass --{name} or run under signoff")
    return float(value)


def data_file(given, name):
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError(f"no input: pass the {name} file or run under signoff")
    return os.path.join(folder, name)
