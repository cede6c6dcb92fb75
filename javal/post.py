"""Figures that the plain testbenches leave in their run folder, printed as 'name = number'."""

import math
import os
import sys
from pathlib import Path

import numpy

from . import measure

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set: run this through signoff")
    return Path(folder)


def logic_high():
    try:
        return float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_DVDD is not set") from None


HARMONICS = 8  # the window's harmonics fitted, in multiples of the tone


def tone(times, values, frequency, start, stop):
    """Amplitude of one frequency over a whole number of its periods (peak volts).

    The level, a ramp and the window's sines and cosines up to the eighth harmonic of the tone are fitted
    together in one least-squares solve. Taking the ramp out first would absorb most of a sine that is
    odd about the window's centre (61% over one period), and a ramp fitted without the harmonics takes
    part of each of them into the tone.
    """
    times, values = measure._record(times, values)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1 or start < times[0] or start + periods / frequency > times[-1] * (1 + 1e-12):
        raise measure.MeasureError("the window holds no whole period inside the record")
    samples = 20000
    span = periods / frequency
    grid = start + (numpy.arange(samples) + 0.5) * span / samples
    level = numpy.interp(grid, times, values)
    columns = [numpy.ones(samples), (grid - start) / span - 0.5]
    for harmonic in range(1, HARMONICS * periods + 1):
        phase = 2 * math.pi * harmonic * (grid - start) / span
        columns += [numpy.sin(phase), numpy.cos(phase)]
    fit = numpy.linalg.lstsq(numpy.column_stack(columns), level, rcond=None)[0]
    return float(numpy.hypot(fit[2 * periods], fit[2 * periods + 1]))


def sleeps(times, awake, high):
    """(fall, rise) times of an awake signal (EN, or read at the macro) for every sleep in the record."""
    found, after = [], 0.0
    while True:
        try:
            fall = measure.crossing(times, awake, high / 2, rising=False, after=after)
        except measure.MeasureError:
            return found
        rise = measure.crossing(times, awake, high / 2, after=fall)
        found.append((fall, rise))
        after = rise


def settled(times, vout, at):
    """Output settled after a wake: its mean from 7 to 8 us after the wake."""
    return measure.mean(times, vout, at + 7e-6, at + 8e-6)


DROOP_COLUMNS = ["VOUT", "read", "fbfs", "fs", "ms", "mb", "mt", "t", "fb"]  # droop.txt, as the deck writes it
FLOATING = ("t", "fs", "fb", "ms", "mb", "mt")  # every node that floats in sleep
DRIFT_LEAD = 50e-6  # a floating node's drift is fitted from this long after a sleep starts
DRIFT_TAIL = 5e-6  # until this long before it ends


def droop(folder):
    """Change of the settled output between a short and a long sleep, floating and pulled, per ms."""
    times, columns = measure.read_table(folder / "droop.txt", DROOP_COLUMNS)
    vout = columns["VOUT"]
    found = sleeps(times, columns["read"], logic_high())
    if len(found) != 4:
        raise measure.MeasureError(f"the record holds {len(found)} sleeps, not 4")
    first = measure.mean(times, vout, 27e-6, 28e-6)
    levels = [settled(times, vout, rise) for _, rise in found]
    lengths = [rise - fall for fall, rise in found]
    figures, drifts = {}, {node: [] for node in FLOATING}
    for label, (short, long), before in (("float", (0, 1), first), ("pulled", (2, 3), levels[1])):
        shift_short = levels[short] - before
        shift_long = levels[long] - levels[short]
        figures[label] = measure.droop_per_ms(shift_short, shift_long, lengths[long] - lengths[short])
        print(f"droop_{label}_mv_per_ms = {figures[label]:.5f}")
        rise = found[long][1]
        print(f"fb_minus_fs_{label}_mv = {measure.value_at(times, columns['fbfs'], rise - 10e-9) * 1e3:.4f}")
        for node in ("ms", "mb", "mt"):
            offset = measure.value_at(times, columns[node], rise - 10e-9) - measure.value_at(times, columns["fs"], rise - 10e-9)
            print(f"{node}_minus_fs_{label}_mv = {offset * 1e3:.3f}")
        fall, rise = found[long]
        for node in FLOATING:
            # V/s is mV/ms
            drift = measure.slope(times, columns[node], fall + DRIFT_LEAD, rise - DRIFT_TAIL)
            print(f"{node}_drift_{label}_mv_per_ms = {drift:.5f}")
            drifts[node].append(drift)
    print(f"droop_mv_per_ms = {max(abs(value) for value in figures.values()):.5f}")
    for node in ("t", "fs"):
        print(f"{node}_drift_mv_per_ms = {max(abs(value) for value in drifts[node]):.5f}")


def psrr(folder):
    """Rejection of the 1 kHz ripple on AVDD at the output, over the second ripple period."""
    times, columns = measure.read_table(folder / "psrr.txt", ["VOUT", "AVDD"])
    start, stop = 1.03e-3, 2.03e-3
    supply = tone(times, columns["AVDD"], 1e3, start, stop)
    output = tone(times, columns["VOUT"], 1e3, start, stop)
    if output <= 0:
        raise measure.MeasureError("the output carries no ripple at all, which no circuit does")
    print(f"ripple_in_mv = {supply * 1e3:.4f}")
    print(f"ripple_out_uv = {output * 1e6:.4f}")
    print(f"psrr_1k_db = {20 * math.log10(supply / output):.3f}")


BIAS_BAND = 0.1
BIAS_STARTED = 100e-9  # a settled bias current below this has not started


def bias_start(times, supply, start):
    """Time from start until the bias current (minus the AVDD source current) stays within 10% of its settled value.

    The settled value is the mean of the record's last 2 us.
    """
    current = [-value for value in supply]
    settled = measure.mean(times, current, times[-1] - 2e-6, times[-1])
    if settled < BIAS_STARTED:
        raise measure.MeasureError(f"the bias settles at {settled * 1e9:.1f} nA: it has not started")
    return measure.settle_time(times, current, settled, BIAS_BAND * settled, start, times[-1])


def startup(folder):
    """Bias start from the enable (bias_on at 180 us) and from the end of a 100 us AVDD ramp (101 us), and the worse."""
    figures = {}
    for label, start, stop in (("enable", 180e-6, 200e-6), ("ramp", 101e-6, 121e-6)):
        times, columns = measure.read_table(folder / f"startup_{label}.txt", ["supply"])
        # an aborted transient still leaves the part of its record that it reached
        if times[-1] < stop * (1 - 1e-6):
            raise measure.MeasureError(f"the {label} record stops at {times[-1] * 1e6:.3f} us, before {stop * 1e6:.0f} us")
        figures[label] = bias_start(times, columns["supply"], start)
        print(f"bias_{label}_ua = {-columns['supply'][-1] * 1e6:.4f}")
        print(f"bias_{label}_us = {figures[label] * 1e6:.4f}")
    print(f"bias_start_us = {max(figures.values()) * 1e6:.4f}")


BENCHES = {"droop": droop, "psrr": psrr, "startup": startup}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]](run_folder())
    except (measure.MeasureError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
