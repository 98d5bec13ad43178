"""Write a Yosys JSON gate netlist as SPICE instances of the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(spice_path):
    """Port order of every .subckt in the kit's cell SPICE."""
    ports = {}
    lines = Path(spice_path).read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()
            # continuation lines
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            ports[words[1]] = words[2:]
        index += 1
    return ports


def bit_name(name, offset, width):
    base = name.lstrip("\\")
    base = re.sub(r"[^A-Za-z0-9_]", "_", base)
    return base if width == 1 else f"{base}{offset}"


def net_names(module, port_order):
    """One readable name per net bit: ports first, then kept and public wires."""
    names = {}

    for port in port_order:
        bits = module["ports"][port]["bits"]
        # buses are written MSB first in the .subckt, LSB is bits[0]
        for offset, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            names.setdefault(bit, bit_name(port, offset, len(bits)))

    def rank(item):
        name, info = item
        kept = info.get("attributes", {}).get("keep") not in (None, "0", 0, "00000000000000000000000000000000")
        return (not kept, info.get("hide_name", 0), name)

    for name, info in sorted(module["netnames"].items(), key=rank):
        if info.get("hide_name", 0) and name.startswith("$"):
            continue
        bits = info["bits"]
        for offset, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            names.setdefault(bit, bit_name(name, offset, len(bits)))

    return names


def wrap(words, width=100):
    """SPICE card split into continuation lines."""
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("top")
    parser.add_argument("spice_out")
    parser.add_argument("cells_out")
    parser.add_argument("--ports", required=True, help="port names in .subckt order")
    args = parser.parse_args()

    design = json.loads(Path(args.json).read_text())
    module = design["modules"][args.top]
    ports = kit_ports(args.kit_spice)

    # .subckt ports, buses MSB first, then supplies
    port_order = args.ports.split()
    if sorted(port_order) != sorted(module["ports"]):
        raise SystemExit(f"ports {sorted(module['ports'])} differ from the requested {sorted(port_order)}")
    subckt_pins = []
    for port in port_order:
        bits = module["ports"][port]["bits"]
        for offset in reversed(range(len(bits))):
            subckt_pins.append(bit_name(port, offset, len(bits)))
    subckt_pins += ["vdd", "vss"]

    names = net_names(module, port_order)
    used = set(names.values())
    spare = 0

    def net(bits):
        nonlocal spare
        if len(bits) != 1:
            raise SystemExit(f"cell pin with {len(bits)} bits")
        bit = bits[0]
        if isinstance(bit, str):
            raise SystemExit(f"constant '{bit}' left on a cell pin; hilomap should have tied it")
        if bit not in names:
            candidate = f"n{bit}"
            while candidate in used:
                candidate += "_"
            names[bit] = candidate
            used.add(candidate)
        return names[bit]

    lines = [f"* {args.top}: Yosys gate netlist on sky130_fd_sc_hd, written by synth/json_to_spice.py"]
    lines += wrap([".subckt", args.top] + subckt_pins)
    cell_types = set()

    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"cell {cell_name} of type {kind} is not a kit cell")
        cell_types.add(kind)
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin]))
            else:
                # an unused output, such as the spare side of a tie cell
                spare += 1
                pins.append(f"unconnected{spare}")
        extra = set(cell["connections"]) - set(ports[kind])
        if extra:
            raise SystemExit(f"cell {cell_name} has pins {sorted(extra)} that {kind} lacks")
        instance = re.sub(r"[^A-Za-z0-9_]", "_", cell_name.lstrip("\\$"))
        if cell.get("hide_name", 0):
            instance = f"{kind.split('__')[-1]}_{index}"
        lines += wrap([f"x{instance}"] + pins + [kind])

    # port bits with no driver or load
    for port in port_order:
        info = module["ports"][port]
        if info["direction"] == "output" and any(isinstance(bit, str) for bit in info["bits"]):
            raise SystemExit(f"output {port} is tied to a constant with no cell")

    lines.append(f".ends {args.top}")
    Path(args.spice_out).write_text("\n".join(lines) + "\n")
    Path(args.cells_out).write_text("\n".join(sorted(cell_types)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
