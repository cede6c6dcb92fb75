"""Trim transfer bench: the held output at codes 0, 15, 16, 17 and 31, programmed at the corner."""

from . import measure, procedure, rig, sim, trim

CODES = (0, 15, 16, 17, 31)


def transfer_figures(outputs):
    """Step and ends of the transfer from held outputs in volts by code.

    The step is the mean one over the whole span, and each end is given in those steps from code 16.
    """
    missing = [code for code in CODES if code not in outputs]
    if missing:
        raise measure.MeasureError(f"the transfer lacks codes {missing}")
    for code in CODES:
        if not isinstance(outputs[code], float) or outputs[code] != outputs[code]:
            raise measure.MeasureError(f"the output at code {code} is not a number: {outputs[code]!r}")
    span = outputs[procedure.LAST_CODE] - outputs[0]
    if span <= 0:
        raise measure.MeasureError(f"the output falls by {-span * 1e3:.4f} mV from code 0 to 31: the array is reversed or dead")
    step = span / procedure.LAST_CODE
    centre = outputs[procedure.NEUTRAL_CODE]
    rising = [outputs[later] > outputs[earlier] for earlier, later in zip(CODES, CODES[1:])]
    return {
        "step_mv": step * 1e3,
        "step_15_16_mv": (outputs[16] - outputs[15]) * 1e3,
        "step_16_17_mv": (outputs[17] - outputs[16]) * 1e3,
        "low_end_steps": (outputs[0] - centre) / step,
        "high_end_steps": (outputs[procedure.LAST_CODE] - centre) / step,
        "monotonic_faults": rising.count(False),
    }


def main():
    outputs = {code: trim.held_output(code, False, f"code{code}") for code in CODES}
    for code, volts in outputs.items():
        print(f"output_{code}_mv = {(volts - rig.VTGT) * 1e3:.4f}")
    for name, value in transfer_figures(outputs).items():
        print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sim.bench_main(main, "transfer")
