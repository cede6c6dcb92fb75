#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

SUBCKT = "javal_seq_gates"
PORTS = ["DVDD", "CLK", "RST_N", "EN", "REFRESH", "MODE", "READY",
         "bias_on", "buf_on", "samp", "guard", "tgt", "trim_apply", "read", "bg_on", "bg_fast", "internal"]
SUPPLIES = {"VDD": "DVDD", "VSS": "0"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                orders[words[1]] = words[2:]
    return orders


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def convert(design, orders, top):
    module = design["modules"][top]
    names = net_names(module)
    ports = {name.lower(): name for name in module["ports"]}
    missing = [port for port in PORTS[1:] if port.lower() not in ports]
    if missing:
        raise SystemExit(f"{top} has no port {', '.join(missing)}")

    # Map the module's own port names onto the subcircuit's spelling.
    rename = {ports[port.lower()]: port for port in PORTS[1:]}

    def node(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} left in the netlist; tie cells are missing")
        name = names.get(bit, f"n{bit}")
        return rename.get(name, name)

    lines = [f".subckt {SUBCKT} " + " ".join(PORTS)]
    count = 0
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {name} is {kind}, which is not a kit cell")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(node(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"cell {name} ({kind}) leaves pin {pin} open")
        count += 1
        lines.append(f"x{count} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {SUBCKT}")
    return lines, count


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised sequencer as a subcircuit of sg13g2_stdcell instances.")
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--top", default="javal_seq")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()

    with open(args.json) as source:
        design = json.load(source)
    lines, count = convert(design, kit_pin_orders(args.kit), args.top)
    with open(args.spice, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"{args.spice}: {count} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
