"""Leakage bench: DC currents into the held nodes in sleep, and the output drift that they alone give.

The held nodes are pinned at their sleep levels in an operating point of the extracted core, buffer and
bias, with every switch at rest and VCM and VTGT at 0 V. The cap_cmim lines are left out of that
operating point: a capacitor is open at DC, and the kit's 55 mOhm plate resistor leaves femtoamperes of
rounding error on every node it touches. The node capacitances come from a small-signal run of the
same netlist with the capacitors in.
"""

import re

from . import rig, sim

HELD = ["fs", "fb", "t", "cfb", "ms", "mb", "mt"]
SLEEP_LEVELS = {"fs": rig.VCM, "fb": rig.VCM, "t": rig.VCM, "cfb": rig.VTGT,
                "ms": rig.VCM, "mb": rig.VCM, "mt": rig.VCM}
FLOATING = ["tail", "dp", "dn", "gtail", "gdrain", "VG"]  # buffer nodes that only leakage sets in sleep
PROBE_FREQUENCY = 1e3
REST_HIGH = ["samp_hb", "guard_hb", "tgt_hb", "read_hb", "apply_h", "on_hb", "bias_hb",
             "sel0_hb", "sel1_hb", "sel2_hb", "sel3_hb", "sel4_hb"]
REST_LOW = ["samp_h", "guard_h", "tgt_h", "read_h", "apply_hb", "on_h", "bias_h",
            "sel0_h", "sel1_h", "sel2_h", "sel3_h", "sel4_h"]


def pinned_netlist(text, nodes, keep_capacitors):
    """The cells' netlist with the held nodes brought out as ports of javal_core, capacitors kept or not."""
    lines, inside, found, header_seen = [], False, set(), False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "javal_core"]:
            inside, header_seen = True, True
            lines.append(line + " " + " ".join(nodes))
            continue
        if inside and line.startswith("+"):
            raise sim.SimulationError("javal_core's port list continues on another line, which this bench does not join")
        if words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0][0] in "xXmMcCrR":
            found.update(words[1:-1])
        if not keep_capacitors and words and words[0][0] in "xX" and "cap_cmim" in words:
            continue
        lines.append(line)
    if not header_seen:
        raise sim.SimulationError("the netlist has no javal_core")
    missing = [node for node in nodes if node not in found]
    if missing:
        raise sim.SimulationError(f"javal_core has no node {', '.join(missing)}")
    return "\n".join(lines)


def circuit(netlist, corner, nodes, levels):
    """Core, buffer and bias asleep, with every held node pinned by a source of its own."""
    pins = " ".join(nodes)
    lines = [
        f'.include "{netlist}"',
        f".param vdd={corner['vdd']}",
        f".temp {corner['temp']}",
        "vavdd AVDD 0 {vdd}",
        "vvcm VCM 0 0",
        "vvtgt VTGT 0 0",
        f"vvout VOUT 0 {rig.VTGT}",
        *(f"v{name} {name} 0 {{vdd}}" for name in REST_HIGH),
        *(f"v{name} {name} 0 0" for name in REST_LOW),
        *(f"vpin_{node} {node} 0 {levels[node]}" for node in nodes),
        "xbias AVDD 0 bias_h bias_hb nb pb javal_bias",
        "xbuf AVDD 0 on_h on_hb samp_h samp_hb nb pb tail dp dn gtail gdrain VG VOUT javal_buffer",
        "xcore AVDD 0 VCM VTGT VOUT VG samp_h samp_hb guard_h guard_hb tgt_h tgt_hb read_h read_hb apply_h apply_hb",
        "+ sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb tail dp dn gtail gdrain " + pins
        + " javal_core",
    ]
    return lines


def leakage_deck(models, netlist, corner, nodes, levels):
    """ngspice's current through a source is the current into its positive node from the circuit, so
    i(vpin) is the leakage into the held node."""
    return "\n".join([
        "* javal leakage at DC", models,
        # The buffer's nodes float in sleep, so Newton's method needs more iterations than the default.
        ".option itl1=2000",
        *circuit(netlist, corner, nodes, levels),
        ".control", "op",
        *(f'echo "v_{node}_sleep = $&v({node})"' for node in FLOATING),
        *leakage_lines(nodes),
        ".endc", ".end"]) + "\n"


def leakage_lines(nodes):
    return [f'let leak_{node} = i(vpin_{node}) * 1e15\necho "leak_{node}_fa = $&leak_{node}"' for node in nodes]


def capacitance_deck(models, netlist, corner, nodes, levels, driven):
    """A 1 V probe on each driven node in turn; the currents into the other pins give the coupling."""
    steps = []
    for node in driven:
        steps += [f"alter @vpin_{node}[acmag] = 1", f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"]
        steps += [f'let c_{node}_{other} = abs(imag(i(vpin_{other}))) / (2 * pi * {PROBE_FREQUENCY:g}) * 1e15\n'
                  f'echo "c_{node}_{other}_ff = $&c_{node}_{other}"' for other in nodes]
        steps.append(f"alter @vpin_{node}[acmag] = 0")
    return "\n".join(["* javal held-node capacitances", models, *circuit(netlist, corner, nodes, levels),
                      ".control", "op", *steps, ".endc", ".end"]) + "\n"


def converged_directly(log):
    """A failed operating point falls back on a transient one, whose capacitor currents read as pA of leakage."""
    if re.search(r"transient op", log, re.I):
        raise sim.SimulationError("the operating point did not converge by Newton's method alone, so its "
                                  "currents are not leakage")


def droop_mv_per_ms(leak_fa, caps_ff):
    """Output drift from leakage alone, in mV/ms.

    At wake the loop sets fb back to fs and S_read sets cfb to VOUT, so the charge that leaked onto fb
    returns through CF into VOUT, less what fs's own drift asks of fb, and t's drift reaches fb through Cc.
    """
    for name in ("fs", "fb", "t"):
        if name not in leak_fa:
            raise sim.SimulationError(f"no leakage read for {name}")
    for name in ("fs_fs", "fb_fb", "t_t", "fb_cfb", "fb_t"):
        value = caps_ff.get(name)
        if value is None or not value > 0:
            raise sim.SimulationError(f"capacitance {name} is missing or not positive: {value!r}")
    fs_slope = leak_fa["fs"] / caps_ff["fs_fs"]
    fb_slope = leak_fa["fb"] / caps_ff["fb_fb"]
    t_slope = leak_fa["t"] / caps_ff["t_t"]
    volts_per_second = (caps_ff["fb_fb"] * (fs_slope - fb_slope) - caps_ff["fb_t"] * t_slope) / caps_ff["fb_cfb"]
    return volts_per_second  # V/s is mV/ms


def main():
    folder, header, netlist = sim.signoff_files()
    corner = sim.corner_parameters()
    models = rig.models(header)
    text = netlist.read_text()
    dc_netlist, ac_netlist = folder / "cells_dc.spice", folder / "cells_ac.spice"
    dc_netlist.write_text(pinned_netlist(text, HELD, keep_capacitors=False))
    ac_netlist.write_text(pinned_netlist(text, HELD, keep_capacitors=True))

    log = sim.run(leakage_deck(models, dc_netlist, corner, HELD, SLEEP_LEVELS), "leakage", folder)
    converged_directly(log)
    leak = {node: value for node, value in zip(HELD, sim.printed(log, [f"leak_{node}_fa" for node in HELD]).values())}
    driven = ["fs", "fb", "t"]
    log = sim.run(capacitance_deck(models, ac_netlist, corner, HELD, SLEEP_LEVELS, driven), "capacitance", folder)
    names = [f"c_{node}_{other}_ff" for node in driven for other in HELD]
    caps = {name[2:-3]: value for name, value in sim.printed(log, names).items()}

    for node in HELD:
        print(f"leak_{node}_fa = {leak[node]:.4g}")
    for name in ("fs_fs", "fb_fb", "t_t", "fb_cfb", "fb_t"):
        print(f"c_{name}_ff = {caps[name]:.5g}")
    droop = droop_mv_per_ms(leak, caps)
    print(f"leakage_droop_signed_mv_per_ms = {droop:.4g}")
    print(f"leakage_droop_mv_per_ms = {abs(droop):.4g}")


if __name__ == "__main__":
    sim.bench_main(main, "leakage")
