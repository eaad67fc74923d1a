#!/usr/bin/env python3
"""Whole-macro netlist with the drawn cells extracted"""

# signoff includes a cell's netlist as it is and reads it as flat, with the net xarray/xr0c0/q
# named xarray_xr0c0_q, so the macro is flattened to that naming here.

import argparse
import os
import re
import sys
from dataclasses import dataclass
from typing import NamedTuple

KIT_CELL = re.compile(r"^sg13g2_\w+$", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^(sg13_\w+|rhigh|rppd|rsil|cap_cmim|cap_rfcmim)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


class Device(NamedTuple):
    """A kit device of the flat netlist, as flatten() writes it"""
    name: str
    nodes: list
    model: str
    params: list


@dataclass
class Copies:
    """One device and the count of devices that repeat its nets, model and sizes"""
    name: str
    terminals: list
    params: list
    count: int

    def line(self):
        return " ".join([self.name] + self.terminals + self.params + [f"m={self.count}"])


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(texts):
    """Subcircuits by lower-case name as (name, ports, element lines), and the lines outside them"""
    subckts, outside, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current:
                    raise NetlistError(f"nested .subckt {words[1]} in {current[0]}")
                current = (words[1], [word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if not current:
                    raise NetlistError(".ends with no .subckt")
                subckts.setdefault(current[0].lower(), current)
                current = None
            elif current:
                current[2].append(line)
            elif keyword.startswith("."):
                outside.append(line)
            else:
                raise NetlistError(f"element outside a subcircuit: {line}")
    if current:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts, outside


def split_instance(line):
    """Name, nodes, subcircuit and parameters of an X line"""
    words = line.split()
    params = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance with no subcircuit: {line}")
    return words[0], plain[:-1], plain[-1], params


def flatten(subckts, name, path, nets, out, used):
    """Elements of subcircuit name under instance path, its ports mapped to nets: a Device for each kit
    device and a line for each other element"""
    cell_name, ports, lines = subckts[name.lower()]

    def net(node):
        if node == "0" or node.lower() == "gnd":
            return "0"
        mapped = nets.get(node.lower())
        if mapped is not None:
            return mapped
        return "_".join(path + [node.lower()]) if path else node.lower()

    def element(word):
        return word[0] + "_".join(path + [word.lower()]) if path else word

    for line in lines:
        first = line[0].lower()
        if first == "x":
            instance, nodes, target, params = split_instance(line)
            if target.lower() in subckts:
                child_ports = subckts[target.lower()][1]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{instance} has {len(nodes)} nodes for the {len(child_ports)} ports of {target}")
                if params:
                    raise NetlistError(f"{instance}: parameters on a subcircuit of the macro are not flattened")
                used.add(target.lower())
                child_nets = {port.lower(): net(node) for port, node in zip(child_ports, nodes)}
                flatten(subckts, target, path + [instance.lower()], child_nets, out, used)
            elif KIT_DEVICE.match(target):
                mapped = [net(node) for node in nodes]
                # A dummy with every terminal on one net carries no current and no charge, so it is
                # left out, as LVS leaves it out.
                if len(mapped) == 4 and len(set(mapped)) == 1:
                    continue
                out.append(Device(element(instance), mapped, target, params))
            else:
                raise NetlistError(f"{instance} in {cell_name}: no subcircuit {target}")
        elif first in "crl":
            words = line.split()
            out.append(" ".join([element(words[0]), net(words[1]), net(words[2])] + words[3:]))
        else:
            raise NetlistError(f"element not flattened in {cell_name}: {line}")


SIDES = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def swap_source_drain(plain, params):
    """The same MOS device written with drain and source exchanged"""
    plain = [plain[2], plain[1], plain[0]] + plain[3:]
    swapped = []
    for word in params:
        key, value = word.split("=", 1)
        swapped.append(f"{SIDES.get(key.lower(), key)}={value}")
    return plain, swapped


def merge_copies(elements):
    """Devices that repeat another's nets, model and sizes become one with m = the count"""
    # Exact for a run without mismatch, which is all that the whole-macro benches make; the
    # mismatch benches take the cells from signoff, finger by finger.
    merged, index = [], {}
    for item in elements:
        if not isinstance(item, Device):
            merged.append(item)
            continue
        params = [word for word in item.params if not word.lower().startswith("m=")]
        multiplier = [int(word[2:]) for word in item.params if word.lower().startswith("m=")]
        terminals = item.nodes + [item.model]
        if len(item.nodes) == 4 and terminals[0] > terminals[2]:
            terminals, params = swap_source_drain(terminals, params)
        params = sorted(params, key=lambda word: word.split("=")[0].lower())
        key = (tuple(terminals), tuple(params))
        count = multiplier[0] if multiplier else 1
        if key in index:
            index[key].count += count
        else:
            index[key] = Copies(item.name, terminals, params, count)
            merged.append(index[key])
    return [item.line() if isinstance(item, Copies) else item for item in merged]


def kit_cells(library, names):
    """The kit's standard-cell subcircuits of the given names, as text"""
    wanted = {name.lower() for name in names}
    found, keep = [], False
    for line in library.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in wanted
        if keep:
            found.append(line)
        if keep and words and words[0].lower() == ".ends":
            keep = False
    return "\n".join(found) + "\n"


def standard_cells(texts):
    names = set()
    for text in texts:
        for line in logical_lines(text):
            if line[0] in "xX":
                target = split_instance(line)[2]
                if KIT_CELL.match(target):
                    names.add(target.lower())
    return names


def main(argv):
    parser = argparse.ArgumentParser(description="flat whole-macro netlist with the drawn cells extracted")
    parser.add_argument("out")
    parser.add_argument("netlists", nargs="+", help="the levels and the leaf cells, drawn cells as extracted")
    parser.add_argument("--kit-cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--top", default="sram16x16")
    args = parser.parse_args(argv)

    # Read the levels, the leaf cells and the kit's standard cells that ctrl uses
    texts = []
    for path in args.netlists + [args.kit_cells]:
        if not os.path.isfile(path):
            print(f"error: no netlist {path}", file=sys.stderr)
            return 2
        with open(path) as handle:
            texts.append(handle.read())
    texts[-1] = kit_cells(texts[-1], standard_cells(texts[:-1]))

    # Flatten the top cell
    try:
        subckts, outside = parse(texts)
        if args.top.lower() not in subckts:
            raise NetlistError(f"no subcircuit {args.top}")
        top, ports, _ = subckts[args.top.lower()]
        elements, used = [], set()
        flatten(subckts, top, [], {}, elements, used)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Write one file, with the global parameters ahead of the flat cell
    elements = merge_copies(elements)
    with open(args.out, "w") as handle:
        handle.write(f"* {top} flattened, with its drawn cells extracted\n")
        handle.write("* Generated by scripts/drawn_netlist.py from " + ", ".join(args.netlists) + "\n")
        for line in outside:
            handle.write(line + "\n")
        handle.write(f".subckt {top} {' '.join(ports)}\n")
        for line in elements:
            handle.write(line + "\n")
        handle.write(f".ends {top}\n")
    devices = sum(1 for line in elements if line[0] in "xX")
    print(f"wrote {args.out}: {devices} devices, {len(elements) - devices} other elements, "
          f"from {len(used)} subcircuits")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
