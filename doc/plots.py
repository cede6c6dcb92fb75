import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from javal import measure, post, transfer, trim  # noqa: E402
from javal.wake import SETTLE_BAND  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LOADS = {"0": "0 pF", "20p": "20 pF", "50p": "50 pF"}
BLOCKS = "all blocks extracted"
SOURCE = {"whole": False, "caption": None}


class PlotError(RuntimeError):
    pass


# RECORDS
def record(runs, bench, corner, name, run=None):
    """A file of a testbench's run folder, either under build/plots/BENCH_CORNER as `make plots` leaves it,
    or in the spec folder of a whole `signoff run` (--signoff)."""
    base = runs if SOURCE["whole"] else runs / f"{bench}_{corner}"
    path = base / "spec" / bench / (run or corner) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing: run signoff sim {bench} at {corner} first (make plots)")
    return path


def made_by(bench):
    """Caption's run: the testbench under `signoff sim`, or the whole `signoff run` named by --signoff."""
    return f"{SOURCE['caption']}, {bench} testbench" if SOURCE["caption"] else f"signoff sim {bench}"


def table(path, names):
    """Columns of a wrdata file as arrays, refused if any value is not finite."""
    times, columns = measure.read_table(path, names)
    columns = {name: numpy.array(values) for name, values in columns.items()}
    for name, values in columns.items():
        if not numpy.all(numpy.isfinite(values)):
            raise PlotError(f"{path}: {name} holds a value that is not a finite number")
    return numpy.array(times), columns


def figure(*caption, **layout):
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100, **layout)
    fig.text(0.01, 0.01, "\n".join(caption), fontsize=6.5, color="0.3", va="bottom")
    return fig, axes


def save(fig, out, name):
    fig.savefig(out / name)
    plt.close(fig)
    print(f"wrote {out / name}")


# WAKE
def wake(runs, out):
    fig, (full, band) = figure(f"{made_by('wake')}, {'/'.join(CORNERS)}, 20 pF, {BLOCKS}",
                               nrows=2, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    for corner in CORNERS:
        times, columns = table(record(runs, "wake", corner, "wake.txt"), ["VOUT", "EN", "READY"])
        vout, en = columns["VOUT"], columns["EN"]
        rises = numpy.flatnonzero((en[:-1] < en.max() / 2) & (en[1:] >= en.max() / 2))
        if not len(rises):
            raise PlotError(f"wake at {corner}: EN never rises")
        edge = measure.crossing(times, en, en.max() / 2, after=times[rises[-1]])
        final = measure.mean(times, vout, times[-1] - 1e-6, times[-1])
        settle = measure.settle_time(times, vout, final, SETTLE_BAND, edge, times[-1])
        shown = times >= edge - 1e-6
        since = (times[shown] - edge) * 1e6
        full.plot(since, vout[shown], color=COLOURS[corner], label=f"{corner}, {settle * 1e6:.2f} us")
        band.plot(since, (vout[shown] - final) * 1e3, color=COLOURS[corner])
        band.axvline(settle * 1e6, color=COLOURS[corner], linestyle=":", linewidth=1)

    full.set_ylabel("VOUT (V)")
    full.set_title("Wake from EN, settling to 0.5 mV", fontsize=10)
    full.legend(fontsize=8, loc="lower right")
    band.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="0.9")
    band.set_ylim(-2, 2)
    band.set_ylabel("from settled (mV)")
    band.set_xlabel("time from EN (us)")
    fig.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    save(fig, out, "javal_wake.png")


# HOLD
PROGRAMMED = (27e-6, 28e-6)  # settled output before the first sleep, as the droop bench reads it


def hold(runs, out):
    fig, (woken, asleep) = figure(f"{made_by('droop')}, {'/'.join(CORNERS)} at 70 C, 20 pF, {BLOCKS}",
                                  "fb - fs is not held while asleep, because S_read is open and cfb floats.",
                                  ncols=2, gridspec_kw={"width_ratios": (3, 2)})
    for corner in CORNERS:
        times, columns = table(record(runs, "droop", corner, "droop.txt", f"{corner}_temp_70"), post.DROOP_COLUMNS)
        vout, fbfs = columns["VOUT"], columns["fbfs"]
        sleeps = post.sleeps(times, columns["read"], columns["read"].max())
        if len(sleeps) != 4:
            raise PlotError(f"droop at {corner}: the record holds {len(sleeps)} sleeps, not 4")
        colour = COLOURS[corner]

        # Each sleep shifts the settled output from where the wake before it left it. The slope of the shift
        # against the sleep's length is the droop figure, and the steps of sleeping and waking drop out.
        levels = [post.settled(times, vout, rise) for _, rise in sleeps]
        before = [measure.mean(times, vout, *PROGRAMMED), *levels[:3]]
        shifts = [(level - previous) * 1e3 for level, previous in zip(levels, before)]
        lengths = [(rise - fall) * 1e3 for fall, rise in sleeps]
        slopes = [(shifts[long] - shifts[short]) / (lengths[long] - lengths[short]) for short, long in ((0, 1), (2, 3))]
        woken.plot(lengths[:2], shifts[:2], "-o", color=colour, label=f"{corner}, {max(map(abs, slopes)):.3f} mV/ms")
        woken.plot(lengths[2:], shifts[2:], "--o", color=colour)

        # The first microseconds of a sleep are the steps of going to sleep, so fb - fs is drawn from 10 us on.
        fall, rise = sleeps[1]
        start = fall + 10e-6
        inside = (times >= start) & (times <= rise)
        asleep.plot((times[inside] - fall) * 1e3, (fbfs[inside] - measure.value_at(times, fbfs, start)) * 1e3, color=colour)

    woken.plot([], [], "k-", label="VOUT floating")
    woken.plot([], [], "k--", label="VOUT pulled to AVSS")
    woken.set_title("Settled VOUT after a sleep", fontsize=9)
    woken.set_xlabel("sleep (ms)")
    woken.set_ylabel("shift over the sleep (mV)")
    woken.legend(fontsize=7)
    asleep.set_title("fb - fs asleep, VOUT floating", fontsize=9)
    asleep.set_xlabel("time asleep (ms)")
    asleep.set_ylabel("change (mV)")
    fig.subplots_adjust(left=0.17, right=0.98, top=0.91, bottom=0.26, wspace=0.5)
    save(fig, out, "javal_hold.png")


# TRIM TRANSFER
def held_outputs(runs, corner):
    """Held output in volts by code, read from each code's record over the transfer bench's own window."""
    outputs = {}
    for code in transfer.CODES:
        times, columns = table(record(runs, "transfer", corner, f"code{code}.txt"), ["VOUT"])
        outputs[code] = measure.mean(times, columns["VOUT"], trim.READ_FROM, trim.READ_TO)
    return outputs


def trim_transfer(runs, out):
    fig, (output, error) = figure(f"{made_by('transfer')}, {'/'.join(CORNERS)}, VREF = 1.2 V, {BLOCKS}",
                                  nrows=2, sharex=True, gridspec_kw={"height_ratios": (3, 2)})
    codes = numpy.array(transfer.CODES)
    ideal = (codes - 16) * 0.25
    output.plot(codes, ideal, "k:", label="0.25 mV a step")
    for corner in CORNERS:
        outputs = held_outputs(runs, corner)
        step = transfer.transfer_figures(outputs)["step_mv"]
        shift = numpy.array([(outputs[code] - outputs[16]) * 1e3 for code in transfer.CODES])
        output.plot(codes, shift, marker="o", color=COLOURS[corner], label=f"{corner}, {step:.4f} mV a step")
        error.plot(codes, shift - ideal, marker="o", color=COLOURS[corner])

    output.set_title("Trim transfer", fontsize=10)
    output.set_ylabel("VOUT from code 16 (mV)")
    output.legend(fontsize=8)
    error.axhline(0, color="k", linestyle=":")
    error.set_ylabel("from ideal (mV)")
    error.set_xlabel("TRIM code")
    error.set_xticks((0, 8, 16, 24, 31))
    fig.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    save(fig, out, "javal_transfer.png")


# LOOP GAIN
def crossover(frequency, magnitude, phase):
    """Unity-gain frequency and the phase there, at the first fall through 0 dB."""
    falls = numpy.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if not len(falls):
        raise PlotError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    return (frequency[index] * (frequency[index + 1] / frequency[index]) ** share,
            phase[index] + share * (phase[index + 1] - phase[index]))


def loop_gain(runs, out):
    fig, (gain, phase) = figure(f"{made_by('stability')}, tt, {', '.join(LOADS.values())}, {BLOCKS}",
                                "Solid: read loop (VOUT through S_read and CF). Dashed: sampling loop (VOUT through S_b).",
                                nrows=2, sharex=True)
    for (load, label), colour in zip(LOADS.items(), ("tab:blue", "tab:orange", "tab:red")):
        path = record(runs, "stability", "tt", "loop_gain.txt", f"tt_cload_{load}")
        frequency, columns = table(path, ["mag_read", "phase_read", "mag_samp", "phase_samp"])
        for loop, name, style in (("read", "read", "-"), ("samp", "sampling", "--")):
            magnitude, degrees = columns[f"mag_{loop}"], columns[f"phase_{loop}"]
            unity, margin = crossover(frequency, magnitude, degrees)
            gain.semilogx(frequency, 20 * numpy.log10(magnitude), style, color=colour)
            phase.semilogx(frequency, degrees, style, color=colour,
                           label=f"{label} {name}, {margin:.1f} deg")
            phase.plot(unity, margin, "o", color=colour, markersize=4)

    gain.axhline(0, color="k", linewidth=0.8)
    gain.set_ylabel("gain (dB)")
    gain.set_title("Buffer loop gain, phase margin marked at 0 dB", fontsize=10)
    phase.set_ylabel("phase + 180 (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(0, 180)
    phase.legend(fontsize=6.5, ncols=2, loc="lower left")
    fig.subplots_adjust(left=0.12, right=0.97, top=0.92, bottom=0.2, hspace=0.08)
    save(fig, out, "javal_loop_gain.png")


# NOISE
def noise_density(path):
    """Frequency and density columns, with at most one line of names above them."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 1 and not rows:
                continue
            raise PlotError(f"{path}: line {number} is not numeric") from None
        if len(rows[-1]) != 2:
            raise PlotError(f"{path}: line {number} has {len(rows[-1])} columns, expected frequency and density")
    if len(rows) < 2:
        raise PlotError(f"{path} holds no spectrum")
    frequency, density = numpy.array(rows).T
    if not (numpy.all(numpy.isfinite(density)) and numpy.all(density > 0) and numpy.all(numpy.diff(frequency) > 0)):
        raise PlotError(f"{path}: the density must be positive and finite at increasing frequencies")
    return frequency, density


def noise(runs, out):
    frequency, density = noise_density(record(runs, "noise", "tt", "noise_density.txt"))
    if frequency[0] > 0.1001 or frequency[-1] < 0.999e6:
        raise PlotError(f"the noise spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 0.1 Hz to 1 MHz")

    fig, axes = figure(f"{made_by('noise')}, tt, {BLOCKS}")
    axes.loglog(frequency, density * 1e9, color="tab:blue")
    axes.axvspan(0.1, 10, color="0.9", label="0.1 to 10 Hz")
    axes.set_title("Output noise density in read, without the refresh correction", fontsize=10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("density (nV/sqrt(Hz))")
    axes.legend(fontsize=8)
    axes.grid(True, which="major", color="0.85")
    fig.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.2)
    save(fig, out, "javal_noise.png")


PLOTS = {"wake": wake, "hold": hold, "transfer": trim_transfer, "loop_gain": loop_gain, "noise": noise}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from signoff sim runs.")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help=f"some of {', '.join(PLOTS)}")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "plots", help="folder of the signoff sim runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    parser.add_argument("--signoff", type=Path, help="folder of a whole signoff run on signoff/javal.toml, read instead of --runs")
    parser.add_argument("--caption", help="the run named on each plot with --signoff, for example the CI run's commit")
    arguments = parser.parse_args()
    if arguments.signoff:
        if not arguments.caption:
            parser.error("--signoff needs --caption to name the run")
        arguments.runs = arguments.signoff
        SOURCE.update(whole=True, caption=arguments.caption)
    if unknown := set(arguments.plots) - set(PLOTS):
        parser.error(f"no such plot: {', '.join(sorted(unknown))}")
    for name in arguments.plots:
        try:
            PLOTS[name](arguments.runs, arguments.out)
        except (PlotError, measure.MeasureError, OSError) as error:
            sys.exit(f"plots: {name} failed: {error}")


if __name__ == "__main__":
    main()
