"""Read-failure model of the linebuf read path.

The accessed cell discharges one bitline from its precharge level with a current that rises with
the wordline and falls as the line drops,

    C_line * dV/dt = -I_cell(V, V_WL(t)),   V(t_start) = VDD

with the wordline a ramp of the read's own 10-90 % rise time, and the split at sense enable is
VDD - V(t_sense), t_sense after the wordline's 50 % crossing. A read is wrong when the sense amplifier's input offset and the noise on the
lines outweigh that split. The input-referred offset is Gaussian with a systematic mean and a
mismatch sigma, the cell's read current spreads with its own mismatch, and the precharge leaves
kT/C noise on the lines when it turns off. With the three sigmas combined in quadrature,

    P(bit) = Q(margin / sigma),  Q(x) = erfc(x / sqrt(2)) / 2

where the margin is the split less the offset mean on the side it works against.
"""

import math

import numpy as np

BITS = 256


class ModelError(ValueError):
    pass


def wordline(time, vdd, rise_time):
    """A linear ramp through VDD/2 at time 0 whose 10-90 % rise time is `rise_time`."""
    return np.clip(vdd * (0.5 + 0.8 * time / rise_time), 0.0, vdd)


def check_table(line_voltage, wordline_voltage, current, vdd):
    line_voltage = np.asarray(line_voltage, dtype=float)
    wordline_voltage = np.asarray(wordline_voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if current.shape != (wordline_voltage.size, line_voltage.size) or min(current.shape) < 2:
        raise ModelError("the read-current table needs a current for each wordline and line voltage, two or more of each")
    if not all(np.all(np.isfinite(values)) for values in (line_voltage, wordline_voltage, current)):
        raise ModelError("the read-current table holds values that are not finite")
    if np.any(np.diff(line_voltage) >= 0) or abs(line_voltage[0] - vdd) > 1e-3:
        raise ModelError("the line voltages must run down from the precharge level")
    if np.any(np.diff(wordline_voltage) <= 0) or wordline_voltage[0] > 1e-3 or abs(wordline_voltage[-1] - vdd) > 1e-3:
        raise ModelError("the wordline voltages must run up from 0 to VDD")
    if np.any(current[-1] <= 0):
        raise ModelError("the cell's read current must be positive with the wordline high")
    return line_voltage, wordline_voltage, current


def read_current(line_voltage, wordline_voltage, current, line, word):
    """Bilinear interpolation in the table; the line voltage must stay inside it."""
    if not line_voltage[-1] <= line <= line_voltage[0]:
        raise ModelError(f"the line falls to {line:.3f} V, below the table's {line_voltage[-1]:.3f} V")
    column = np.interp(-line, -line_voltage, np.arange(line_voltage.size))
    row = np.interp(word, wordline_voltage, np.arange(wordline_voltage.size))
    j, i = min(int(column), line_voltage.size - 2), min(int(row), wordline_voltage.size - 2)
    u, v = column - j, row - i
    return ((1 - v) * ((1 - u) * current[i, j] + u * current[i, j + 1])
            + v * ((1 - u) * current[i + 1, j] + u * current[i + 1, j + 1]))


def bitline_split(line_voltage, wordline_voltage, current, capacitance, vdd, rise_time, sense_time, step=0.1e-12):
    """VDD - V(t_sense) by second-order Runge-Kutta from the foot of the wordline's ramp."""
    line_voltage, wordline_voltage, current = check_table(line_voltage, wordline_voltage, current, vdd)
    if not capacitance > 0:
        raise ModelError("the bitline capacitance must be positive")
    if not rise_time > 0:
        raise ModelError("the wordline's rise time must be positive")
    if not sense_time > 0:
        raise ModelError("the wordline must rise before SAE")

    def slope(time, line):
        return -read_current(line_voltage, wordline_voltage, current, line, wordline(time, vdd, rise_time)) / capacitance

    time = -0.625 * rise_time
    steps = int(math.ceil((sense_time - time) / step))
    step = (sense_time - time) / steps
    line = vdd
    for _ in range(steps):
        half = line + 0.5 * step * slope(time, line)
        line += step * slope(time + 0.5 * step, half)
        time += step
    return vdd - line


def total_sigma(*sigmas):
    """Independent spreads in quadrature; every one must be there."""
    for sigma in sigmas:
        if not (math.isfinite(sigma) and sigma > 0):
            raise ModelError(f"a spread of {sigma} cannot be a term of the model")
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def tail(margin, sigma):
    """Q(margin / sigma)."""
    if not sigma > 0:
        raise ModelError("the total sigma must be positive")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def bit_failure(split_low, split_high, offset_mean, sigma):
    """The worse of the two data values, each with its own split.

    The offset is input referred, V(BL) - V(BLB) at the decision threshold. Reading a 0 the
    cell pulls BL down, so the amplifier sees -split_low and a positive offset adds margin;
    reading a 1 it sees +split_high and a positive offset takes margin away."""
    reading_low = tail(split_low + offset_mean, sigma)
    reading_high = tail(split_high - offset_mean, sigma)
    return max(reading_low, reading_high)


def array_failure(bit_probability, bits=BITS):
    """Probability that one or more of the array's bits reads wrong."""
    if not 0 <= bit_probability <= 1:
        raise ModelError(f"{bit_probability} is not a probability")
    if bit_probability == 1:
        return 1.0
    return -math.expm1(bits * math.log1p(-bit_probability))


def split_error_pct(model, transistors):
    """Error of the model's split against the transistors', in percent of the latter."""
    if not transistors > 0:
        raise ModelError(f"the transistors' split of {transistors * 1e3:.1f} mV reads the wrong value")
    return 100 * abs(model - transistors) / transistors
