"""Model of the macro: wake, held step, sampled noise, droop and duty-cycled records.

Every parameter comes from the block runs of the model testbench (javal.model_runs) at one corner.
"""

import dataclasses
import math

import numpy

from . import procedure

BOLTZMANN = 1.380649e-23
SETTLE_BAND = 0.5e-3  # wake row: within 0.5 mV of the settled output
VALID_AFTER = 5e-6  # the output is used this long after EN
ERROR_LIMIT_MV = 1.5  # held output error 5 us after a wake, through the sleep


@dataclasses.dataclass
class Parameters:
    # wake intervals and loop, each from its own run
    enable_s: float  # phase input to the shifted enable
    bias_s: float  # shifted enable to bias current within 10%
    holdoff_s: float  # buffer enable to the start of the output slew, bias running
    slew_v_per_s: float  # 20 to 80% slope of a buffer step into 20 pF
    crossover_hz: float  # read loop at 20 pF
    phase_margin_deg: float
    step_v: float  # output swing of the wake, 0 V to the held output
    # hold edge
    fs_step_v: float  # charge injected onto CS, as a voltage
    cf_step_v: float  # change of the voltage across CF, injection and trim at code 16
    offset_step_v: float  # change of the buffer's input difference fb - fs, output at VCM then at VTGT
    # noise, from .noise integrals
    sampled_noise_v: float  # rms of the voltage across CF against fs, frozen by a refresh, output-referred
    lf_noise_v: float  # 0.1 to 10 Hz at the output, refreshed
    # hold
    droop_v_per_s: float  # output-referred drift asleep at 70 C
    temp_c: float = 27.0

    def __post_init__(self):
        for name, value in vars(self).items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"model parameter {name} is {value!r}, not a finite number")
        for name in ("slew_v_per_s", "crossover_hz", "step_v"):
            if getattr(self, name) <= 0:
                raise ValueError(f"model parameter {name} must be positive, not {getattr(self, name)}")
        if not 0 < self.phase_margin_deg < 90:
            raise ValueError(f"a phase margin of {self.phase_margin_deg} deg is outside the two-pole loop's range")


# WAKE
def damping(phase_margin_deg):
    """Damping of a two-pole loop closed at unity gain, from its phase margin.

    With the second pole at wc tan(PM), the closed loop has wn = wc / sqrt(cos PM) and 2 zeta wn = wc tan(PM).
    """
    margin = math.radians(phase_margin_deg)
    return math.tan(margin) * math.sqrt(math.cos(margin)) / 2


def decay_rate(p):
    """Rate (1/s) at which the small-signal error envelope decays."""
    crossover = 2 * math.pi * p.crossover_hz
    zeta = damping(p.phase_margin_deg)
    natural = crossover / math.sqrt(math.cos(math.radians(p.phase_margin_deg)))
    if zeta < 1:
        return zeta * natural
    return natural * (zeta - math.sqrt(zeta * zeta - 1))


def envelope_factor(p):
    """Peak of the second-order error envelope against its start, 1/sqrt(1 - zeta^2)."""
    zeta = damping(p.phase_margin_deg)
    return 1 / math.sqrt(1 - zeta * zeta) if zeta < 1 else 1.0


def linear_error(p):
    """Error at which the loop stops slewing: the linear loop asks for exactly the slew rate there."""
    return min(p.slew_v_per_s / (2 * math.pi * p.crossover_hz), p.step_v)


def wake_intervals(p):
    """Intervals of a wake from EN with the output at 0 V and the bias off, in seconds."""
    handover = linear_error(p)
    slew = (p.step_v - handover) / p.slew_v_per_s
    settle = max(0.0, math.log(handover * envelope_factor(p) / SETTLE_BAND) / decay_rate(p))
    return {"enable": p.enable_s, "bias": p.bias_s, "holdoff": p.holdoff_s, "slew": slew, "settle": settle}


def wake_time(p):
    return sum(wake_intervals(p).values())


def wake_residual(p, after=VALID_AFTER):
    """Envelope of the output error 'after' seconds from EN, for a wake from 0 V."""
    intervals = wake_intervals(p)
    linear_start = sum(intervals[name] for name in ("enable", "bias", "holdoff", "slew"))
    if after <= linear_start:
        return p.step_v
    return linear_error(p) * envelope_factor(p) * math.exp(-decay_rate(p) * (after - linear_start))


# HOLD EDGE AND TRIM
def held_step(p):
    """Output error at code 16. VOUT is fb less the voltage across CF, and fb is fs plus the buffer's input
    difference, so the steps of fs and of that difference add and the step across CF subtracts. The
    difference moves because the output sits at VCM while sampling and at VTGT in read (finite gain)."""
    return p.fs_step_v + p.offset_step_v - p.cf_step_v


def trimmed_error(p, vref=1.2):
    """Held error left by the production trim, which cancels the held step to the nearest code."""
    step = procedure.step_mv(vref) * 1e-3
    code = min(max(round(procedure.NEUTRAL_CODE - held_step(p) / step), 0), procedure.LAST_CODE)
    return held_step(p) + (code - procedure.NEUTRAL_CODE) * step


# NOISE
def sampled_noise(p):
    """rms error stored by one refresh. The noise testbench takes it as one node voltage, because the noise
    that fs and fb share inside the sampling loop's band cancels in the held output."""
    return p.sampled_noise_v


def ktc_noise(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


# DUTY-CYCLED RECORDS
@dataclasses.dataclass
class Record:
    errors: numpy.ndarray  # error 5 us after each wake, V
    sleep_s: float

    def summary(self):
        errors = self.errors * 1e3
        return {"cycles": len(errors), "mean_mv": float(numpy.mean(errors)), "sigma_mv": float(numpy.std(errors)),
                "worst_mv": float(errors[numpy.argmax(numpy.abs(errors))]),
                "p99_abs_mv": float(numpy.percentile(numpy.abs(errors), 99)),
                "over_limit": int(numpy.sum(numpy.abs(errors) > ERROR_LIMIT_MV))}


def duty_cycle(p, cycles, sleep_s, seed):
    """Refresh, sleep and wake, 'cycles' times: each refresh stores a new sampled-noise error."""
    generator = numpy.random.default_rng(seed)
    stored = trimmed_error(p) + generator.normal(0.0, sampled_noise(p), cycles)
    return Record(errors=stored + p.droop_v_per_s * sleep_s + wake_residual(p), sleep_s=sleep_s)


def error_budget(p, sleep_s):
    """Worst-case terms of the error 5 us after a wake, V, with the sampled noise at 3 sigma."""
    return {"trim": abs(trimmed_error(p)), "sampled_noise_3sigma": 3 * sampled_noise(p),
            "droop": abs(p.droop_v_per_s) * sleep_s, "wake_residual": wake_residual(p)}


def longest_sleep(p):
    """Longest sleep whose budget, noise at 3 sigma, stays within the limit; None if droop is zero."""
    fixed = sum(value for name, value in error_budget(p, 0.0).items() if name != "droop")
    room = ERROR_LIMIT_MV * 1e-3 - fixed
    if room <= 0:
        return 0.0
    if p.droop_v_per_s == 0:
        return None
    return room / abs(p.droop_v_per_s)
