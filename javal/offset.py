"""Production trim against targets 3 mV above and below VTGT, so that the code lands far from 16."""

from . import procedure, rig, sim, trim

OFFSETS_MV = {"plus": 3.0, "minus": -3.0}


def main():
    held = {}

    def program(code):
        if code not in held:
            held[code] = trim.held_output(code, True, f"code{code}")
        return held[code]

    residuals = {}
    for label, offset in OFFSETS_MV.items():
        result = procedure.trim(program, rig.VTGT + offset * 1e-3)
        print(f"code_{label} = {result.code}")
        print(f"step_{label}_mv = {result.step_mv:.5f}")
        print(f"out_of_range_{label} = {int(not result.in_range)}")
        print(f"residual_{label}_mv = {result.residual_mv:.4f}")
        residuals[label] = result.residual_mv
    print(f"residual_mv = {max(abs(value) for value in residuals.values()):.4f}")


if __name__ == "__main__":
    sim.bench_main(main, "offset")
