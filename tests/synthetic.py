"""Piecewise-linear waveforms written in ngspice's wrdata layout, for the post-script tests."""

import numpy as np

EDGE = 50e-12


class Run:
    def __init__(self, stop, step=10e-12):
        self.time = np.arange(0.0, stop + step / 2, step)
        self.signals = {}

    def constant(self, name, level):
        self.signals[name] = np.full_like(self.time, level)

    def steps(self, name, start, changes):
        """Start at a level, then ramp to each (time, level) over 50 ps."""
        wave = np.full_like(self.time, start)
        level = start
        for when, target in sorted(changes):
            ramp = np.clip((self.time - when) / EDGE, 0.0, 1.0)
            wave = np.where(self.time >= when, level + (target - level) * ramp, wave)
            level = target
        self.signals[name] = wave

    def clock(self, name, high, period, first, count):
        changes = []
        for index in range(count):
            rise = first + index * period
            changes += [(rise, high), (rise + period / 2, 0.0)]
        self.steps(name, 0.0, changes)

    def write(self, path, names):
        columns = []
        for name in names:
            columns += [self.time, self.signals[name]]
        np.savetxt(path, np.column_stack(columns), fmt="%.9e")
