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


# INTERNAL SAMPLED NOISE
INTERNAL_REFRESH = 1e-3 + 300e-6  # 1 ms asleep and an internal refresh from bg_on to READY
BANDGAP = ".xbandgap_s."  # devices of the sampling network's bandgap
FILTER_RESISTOR = ".xbandgap_s.xrf"  # R_f
VCM_RESISTOR = ".xbandgap_s.xrv"  # R_v


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot, by name."""
    lines = Path(path).read_text().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = [float(word) for line in lines[values_at:] for word in line.split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path} is not an ngspice ASCII raw file of one real plot: {error}") from None
    if len(numbers) != points * (count + 1):
        raise measure.MeasureError(f"{path} holds {len(numbers)} numbers, not {points} points of {count} vectors")
    table = numpy.array(numbers).reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def device_spectra(vectors):
    """Each device's whole output noise density: onoise_ vectors that are not a part of another one's."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: vectors[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


def held_weight(frequency, interval):
    """Weight of the noise frozen on CF: 1 above half the refresh rate, |1 - exp(-j 2 pi f T)|^2 under it."""
    band = frequency >= 0.5 / interval
    return numpy.where(band, 1.0, 4 * numpy.sin(numpy.pi * frequency * interval) ** 2)


def shares(vectors, interval, groups):
    """Weighted rms of the whole held noise and of each group of devices, and the devices in no group.

    groups maps a name to a test on the device name; a device goes to the first group that takes it.
    """
    frequency = vectors.get("frequency")
    total = vectors.get("onoise_spectrum")
    if frequency is None or total is None:
        raise measure.MeasureError("the noise record has no frequency or onoise_spectrum")
    frequency = numpy.abs(frequency)
    weight = held_weight(frequency, interval)
    devices = device_spectra(vectors)
    power = {name: 0.0 for name in groups}
    power["rest"] = 0.0
    for device, density in devices.items():
        group = next((name for name, test in groups.items() if test(device)), "rest")
        power[group] += float(numpy.trapezoid(density ** 2 * weight, frequency))
    whole = float(numpy.trapezoid(total ** 2 * weight, frequency))
    if not math.isclose(sum(power.values()), whole, rel_tol=0.02):
        raise measure.MeasureError(f"the devices' noise sums to {sum(power.values()):.4g} V^2 against "
                                   f"{whole:.4g} V^2 in all: the record does not hold every device")
    return math.sqrt(whole), {name: math.sqrt(value) for name, value in power.items()}


def noise_internal(folder):
    """Noise that an internal refresh freezes across CF against CS, output-referred, and its shares."""
    beta = float((folder / "noise_internal_beta.txt").read_text().split()[-1])
    if not 0.5 < beta < 1.0:
        raise measure.MeasureError(f"the read loop's feedback factor reads {beta}")
    groups = {"filter_resistor": lambda name: FILTER_RESISTOR in name,
              "vcm_resistor": lambda name: VCM_RESISTOR in name,
              "bandgap": lambda name: BANDGAP in name}
    whole, parts = shares(read_ascii_raw(folder / "noise_internal.raw"), INTERNAL_REFRESH, groups)
    print(f"beta_read = {beta:.5f}")
    for name, value in parts.items():
        print(f"{name}_uv_rms = {value * 1e6 / beta:.3f}")
    print(f"internal_sampled_uv_rms = {whole * 1e6 / beta:.3f}")


BENCHES = {"droop": droop, "psrr": psrr, "startup": startup, "noise_internal": noise_internal}

if __name__ == "__main__":
    try:
        BENCHES[sys.argv[1]](run_folder())
    except (measure.MeasureError, OSError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
