"""Production trim: program at code 16, read the held output, compute the code, reprogram and verify.

Where the first code lies far from 16, the step is measured from the two reads and the code is
computed again, so a part whose real step is a few percent off the designed one still trims to
within half a step.
"""

import dataclasses
import math

NEUTRAL_CODE = 16
LAST_CODE = 31
STEP_MV_AT_1V2 = 0.25  # designed trim step at VREF = 1.2 V; it scales with VREF
PLAUSIBLE_ERROR_MV = 100.0  # a reading further off than this is a broken part or a broken bench
MEASURED_STEP_SPAN = 4  # codes from 16 beyond which the step is measured rather than assumed
PLAUSIBLE_STEP_SHARE = 0.5  # a measured step further than this share from the designed one is a fault


class TrimError(RuntimeError):
    pass


@dataclasses.dataclass
class TrimResult:
    code: int
    ideal_code: float  # before rounding, unbounded
    in_range: bool
    error16_mv: float  # held error at code 16
    residual_mv: float  # held error at the chosen code
    step_mv: float  # step used for the code: the designed one, or the one measured from two reads
    reads: int

    def report(self):
        lines = [f"code = {self.code}", f"error16_mv = {self.error16_mv:.4f}", f"residual_mv = {self.residual_mv:.4f}",
                 f"step_used_mv = {self.step_mv:.5f}", f"reads = {self.reads}", f"out_of_range = {int(not self.in_range)}"]
        if not self.in_range:
            lines.append(f"* the offset needs code {self.ideal_code:.1f}, beyond 0 to {LAST_CODE}; "
                         f"the part is programmed at code {self.code} and does not meet its trim")
        return "\n".join(lines)


def step_mv(vref):
    return STEP_MV_AT_1V2 * vref / 1.2


def held_error_mv(reading, vref):
    if reading is None or not isinstance(reading, (int, float)) or not math.isfinite(reading):
        raise TrimError(f"the held output reading is missing or not a number: {reading!r}")
    error = (reading - vref) * 1e3
    if abs(error) > PLAUSIBLE_ERROR_MV:
        raise TrimError(f"the held output reads {reading:.6f} V against a target of {vref:.6f} V, "
                        f"{error:+.1f} mV off, beyond any trim: the part or the bench is broken")
    return error


def code_for(error16_mv, step):
    """Code that cancels the error read at code 16. Raising the code raises the output by one step a code."""
    ideal = NEUTRAL_CODE - error16_mv / step
    code = round(ideal)
    return min(max(code, 0), LAST_CODE), ideal, 0 <= code <= LAST_CODE


def measured_step_mv(error16_mv, error_mv, code, vref):
    """Step from the reads at code 16 and at another code."""
    step = (error_mv - error16_mv) / (code - NEUTRAL_CODE)
    if abs(step / step_mv(vref) - 1) > PLAUSIBLE_STEP_SHARE:
        raise TrimError(f"the trim step reads {step:.4f} mV between codes 16 and {code}, against "
                        f"{step_mv(vref):.4f} mV designed: the array or the bench is broken")
    return step


def trim(program, vref):
    """program(code) programs the part at a code and returns its held output in volts."""
    error16 = held_error_mv(program(NEUTRAL_CODE), vref)
    step = step_mv(vref)
    code, ideal, in_range = code_for(error16, step)
    residual, reads = held_error_mv(program(code), vref), 2
    if abs(code - NEUTRAL_CODE) >= MEASURED_STEP_SPAN:
        step = measured_step_mv(error16, residual, code, vref)
        better, ideal, in_range = code_for(error16, step)
        if better != code:
            code, residual, reads = better, held_error_mv(program(better), vref), 3
    return TrimResult(code, ideal, in_range, error16, residual, step, reads)
