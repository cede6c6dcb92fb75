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


# INTERNAL MODE
# The bandgap is trimmed first, from reads at BG_TRIM 32 and 16 with the charge trim at 16. The charge
# trim then reads the part at the chosen bandgap code, as it does in the external mode, and a last read
# at both codes verifies them.
BG_NEUTRAL_CODE = 32
BG_SECOND_CODE = 16
BG_LAST_CODE = 63
BG_STEP_MV = 1.0  # designed bandgap step at the 1.2 V tap, raising BG_TRIM raises the output


@dataclasses.dataclass
class InternalTrimResult:
    bg_code: int
    code: int
    in_range: bool  # the charge code
    error32_mv: float  # held error at BG_TRIM 32, charge code 16
    bg_step_mv: float  # measured from the reads at 32 and 16
    predicted_mv: float  # held error expected at the chosen bandgap code, charge code 16
    bg_error_mv: float  # held error read at the chosen bandgap code, charge code 16
    residual_mv: float  # verify read

    def report(self):
        lines = [f"bg_code = {self.bg_code}", f"code = {self.code}", f"error32_mv = {self.error32_mv:.4f}",
                 f"bg_step_mv = {self.bg_step_mv:.4f}", f"predicted_mv = {self.predicted_mv:.4f}",
                 f"bg_error_mv = {self.bg_error_mv:.4f}", f"residual_mv = {self.residual_mv:.4f}",
                 f"out_of_range = {int(not self.in_range)}"]
        if not self.in_range:
            lines.append(f"* the charge trim needs a code beyond 0 to {LAST_CODE}; the part does not meet its trim")
        return "\n".join(lines)


def bg_step_mv(error32_mv, error16_mv):
    step = (error32_mv - error16_mv) / (BG_NEUTRAL_CODE - BG_SECOND_CODE)
    if abs(step / BG_STEP_MV - 1) > PLAUSIBLE_STEP_SHARE:
        raise TrimError(f"the bandgap step reads {step:.4f} mV between BG_TRIM 16 and 32, against "
                        f"{BG_STEP_MV:.4f} mV designed: the bandgap or the bench is broken")
    return step


def bg_code_for(error32_mv, step):
    """Bandgap code that brings the held output nearest its target; a code off the trim range fails."""
    ideal = BG_NEUTRAL_CODE - error32_mv / step
    code = round(ideal)
    if not 0 <= code <= BG_LAST_CODE:
        raise TrimError(f"the bandgap needs BG_TRIM {ideal:.1f}, beyond 0 to {BG_LAST_CODE}: "
                        f"{error32_mv:+.2f} mV at code 32 is more than the bandgap trim can take out")
    return code


def trim_internal(program, vref):
    """program(bg_code, code) programs the part from its bandgap and returns its held output in volts."""
    error32 = held_error_mv(program(BG_NEUTRAL_CODE, NEUTRAL_CODE), vref)
    error16 = held_error_mv(program(BG_SECOND_CODE, NEUTRAL_CODE), vref)
    bg_step = bg_step_mv(error32, error16)
    bg_code = bg_code_for(error32, bg_step)
    predicted = error32 + (bg_code - BG_NEUTRAL_CODE) * bg_step
    bg_error = held_error_mv(program(bg_code, NEUTRAL_CODE), vref)
    code, _, in_range = code_for(bg_error, step_mv(vref))
    residual = held_error_mv(program(bg_code, code), vref)
    return InternalTrimResult(bg_code, code, in_range, error32, bg_step, predicted, bg_error, residual)
