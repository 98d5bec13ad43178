"""The flow's CDL of the hit encoder as SPICE for the transistor benches, with routed wire caps."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}
PORTS = "ematch[15:0] valid[15:0] clk search rst_n hit hit_index[3:0] multi_hit"
REGISTER_INPUTS = ("hit_next", "index_next3", "index_next2", "index_next1", "index_next0", "multi_next")
RISING = "sky130_fd_sc_hd__dfrtp_1"
FALLING = "sky130_fd_sc_hd__dfrtn_1"
REGISTERS = (RISING, FALLING)
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"


class NetlistError(Exception):
    pass


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return [card.split() for card in joined]


def kit_cells(text):
    """Port order and device count of every .subckt of the kit's cell SPICE."""
    cells = {}
    current = None
    for words in cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["devices"] += 1
    return cells


def spice_name(name):
    """A bus bit NAME[N] becomes NAMEN, the name the benches probe; any other odd character becomes _."""
    name = name.replace("\\", "")
    name = re.sub(r"\[(\d+)\]", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def expand_ports(spec):
    """Port list with buses written MSB first."""
    ports = []
    for word in spec.split():
        bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", word)
        if bus:
            base, high, low = bus.group(1), int(bus.group(2)), int(bus.group(3))
            ports += [f"{base}{bit}" for bit in range(high, low - 1, -1)]
        else:
            ports.append(word)
    return ports


def read_cdl(text):
    """Top subcircuit of write_cdl's output: its name, ports and instances (name, nets, master)."""
    top = None
    instances = []
    for words in cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if top is not None:
                raise NetlistError("more than one .subckt in the CDL")
            top = (words[1], words[2:])
        elif keyword == ".ends":
            continue
        elif words[0][0] in "xX":
            instances.append((words[0][1:], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"unexpected card in the CDL: {' '.join(words[:3])}")
    if top is None:
        raise NetlistError("no .subckt in the CDL")
    return top[0], top[1], instances


def read_spef_caps(text):
    """Total capacitance in pF of every *D_NET, by net name."""
    names = {}
    caps = {}
    unit = None
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            scale = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}.get(words[2].upper())
            if scale is None:
                raise NetlistError(f"unknown SPEF capacitance unit {words[2]}")
            unit = float(words[1]) * scale
        elif words[0] == "*NAME_MAP":
            section = "map"
        elif words[0] == "*D_NET":
            section = None
            net = names.get(words[1], words[1])
            caps[net] = float(words[2])
        elif section == "map" and words[0].startswith("*") and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0].startswith("*"):
            section = None
    if unit is None:
        raise NetlistError("the SPEF has no *C_UNIT")
    if not caps:
        raise NetlistError("the SPEF has no *D_NET")
    return {net: cap * unit for net, cap in caps.items()}


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def convert(cdl_text, spef_text, kit_text, ports_spec=PORTS):
    """SPICE text of the encoder subcircuit and the kit cells it uses."""
    kit = kit_cells(kit_text)
    top, cdl_ports, instances = read_cdl(cdl_text)

    def net(name):
        if name in SUPPLY_NETS:
            return SUPPLY_NETS[name]
        renamed = spice_name(name)
        if renamed in ("vdd", "vss"):
            raise NetlistError(f"signal net {name} would be named {renamed}")
        return renamed

    # one SPICE name for each CDL net
    names = {}
    for cdl_net in cdl_ports + [n for _, nets, _ in instances for n in nets]:
        renamed = net(cdl_net)
        if names.setdefault(renamed, cdl_net) != cdl_net:
            raise NetlistError(f"nets {names[renamed]} and {cdl_net} both become {renamed}")

    ports = expand_ports(ports_spec)
    signal_ports = sorted(net(p) for p in cdl_ports if p not in SUPPLY_NETS)
    if signal_ports != sorted(ports):
        raise NetlistError(f"the CDL's ports {signal_ports} differ from {sorted(ports)}")

    lines = [f"* {top}: final netlist of the encoder's ORFS run on sky130_fd_sc_hd, "
             "written by tools/encoder_netlist.py"]
    lines += wrap([".subckt", top] + ports + ["vdd", "vss"])
    used = set()
    dropped = 0
    for name, nets, master in instances:
        if master not in kit:
            raise NetlistError(f"instance {name} of {master} is not a kit cell")
        pins = kit[master]["ports"]
        if len(pins) != len(nets):
            raise NetlistError(f"instance {name} has {len(nets)} nets for the {len(pins)} pins of {master}")
        # Taps and fills hold no device in the kit's SPICE, so dropping them changes nothing.
        if kit[master]["devices"] == 0:
            dropped += 1
            continue
        row = []
        for pin, cdl_net in zip(pins, nets):
            if pin in SUPPLY_PINS:
                if net(cdl_net) != SUPPLY_PINS[pin]:
                    raise NetlistError(f"{name}/{pin} is on {cdl_net}, not a {SUPPLY_PINS[pin]} supply")
            row.append(net(cdl_net))
        used.add(master)
        lines += wrap([f"x{spice_name(name)}"] + row + [master])

    # routed wire capacitance, lumped to vss
    caps = read_spef_caps(spef_text)
    connections = {}
    for cdl_net in cdl_ports + [n for _, nets, _ in instances for n in nets]:
        connections[net(cdl_net)] = connections.get(net(cdl_net), 0) + 1
    lines.append("* wire capacitance of each routed net, ground and coupling, from the flow's SPEF")
    wired = 0
    for spef_net, cap in sorted(caps.items()):
        renamed = net(spef_net)
        if renamed in ("vdd", "vss"):
            continue
        if renamed not in connections:
            raise NetlistError(f"SPEF net {spef_net} is not in the netlist")
        if cap > 0:
            lines.append(f"cwire_{renamed} {renamed} vss {cap * 1e3:.4f}f")
            wired += 1
    missing = [n for n, count in connections.items()
               if n not in ("vdd", "vss") and count > 1 and n not in {net(s) for s in caps}]
    if missing:
        raise NetlistError(f"nets with no SPEF entry: {sorted(missing)}")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", sorted(used), dropped, wired


def check_netlist(text, kit_text, top="sigtag_encoder"):
    """Problems of an encoder netlist that the benches could not survive."""
    kit = kit_cells(kit_text)
    problems = []
    subckts = [words for words in cards(text) if words[0].lower() == ".subckt" and words[1] == top]
    if len(subckts) != 1:
        return [f"no .subckt {top}"]
    ports = subckts[0][2:]
    # write_cdl keeps supplies local unless the top has them as ports
    if ports[-2:] != ["vdd", "vss"]:
        problems.append(f".subckt {top} does not end in the ports vdd vss")
    registers = {master: {} for master in REGISTERS}
    clock_gates = 0
    for words in cards(text):
        if words[0][0] not in "xX":
            continue
        master, nets = words[-1], words[1:-1]
        if master not in kit:
            problems.append(f"{words[0]}: {master} is not a kit cell")
            continue
        pins = dict(zip(kit[master]["ports"], nets))
        for pin, supply in SUPPLY_PINS.items():
            if pin in pins and pins[pin] != supply:
                problems.append(f"{words[0]}/{pin} is on {pins[pin]}, not {supply}")
        if master in REGISTERS:
            registers[master][pins["D"]] = words[0]
        elif master == CLOCK_GATE:
            clock_gates += 1
    # the falling registers are counted alone, since the flow may buffer their D pins for hold
    for name in REGISTER_INPUTS:
        if name not in registers[RISING]:
            problems.append(f"register input {name} is on no {RISING} D pin")
    for master, found in registers.items():
        if len(found) != len(REGISTER_INPUTS):
            problems.append(f"expected {len(REGISTER_INPUTS)} {master} registers, found {len(found)}")
    if clock_gates != 1:
        problems.append(f"expected one {CLOCK_GATE}, found {clock_gates}")
    return problems


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    write = sub.add_parser("write")
    write.add_argument("cdl")
    write.add_argument("spef")
    write.add_argument("kit_spice")
    write.add_argument("spice_out")
    write.add_argument("cells_out")
    check = sub.add_parser("check")
    check.add_argument("spice")
    check.add_argument("kit_spice")
    args = parser.parse_args()

    kit_text = Path(args.kit_spice).read_text()
    if args.command == "write":
        try:
            text, used, dropped, wired = convert(Path(args.cdl).read_text(), Path(args.spef).read_text(), kit_text)
        except NetlistError as error:
            raise SystemExit(f"error: {error}")
        problems = check_netlist(text, kit_text)
        if problems:
            raise SystemExit("error: " + "\n       ".join(problems))
        Path(args.spice_out).write_text(text)
        Path(args.cells_out).write_text("\n".join(used) + "\n")
        cells = sum(1 for line in text.splitlines() if line.startswith("x"))
        print(f"wrote {args.spice_out} ({cells} cells, {dropped} taps and fills dropped, "
              f"{wired} wire capacitors)")
    else:
        problems = check_netlist(Path(args.spice).read_text(), kit_text)
        for problem in problems:
            print(f"error: {problem}")
        return 1 if problems else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
