#!/usr/bin/env python3
import argparse
import os
import random
import sys

SEED = 20261220
CASES = 30
FEWEST = 4  # transistors in the first case
MOST = 14  # and in the last
BENCH = (16, 20, 30, 40)
BENCH_EACH = 3

HEADER = """rows n p
size n 2 4
size p 2 6
gap same 1
gap diff 1
budget 9
wire on
"""

RAILS = {"n": "VSS", "p": "VDD"}
WIDEST = {"n": 12, "p": 18}

# Leg sizes in tracks that a designer aims for in the n and p rows.
STEPS = ((3, 6), (3, 5), (2, 6), (4, 5), (2, 4))


class Cell:
    def __init__(self, draw):
        self.draw = draw
        self.step = dict(zip("np", draw.choice(STEPS)))
        self.devices = []
        self.nodes = 0
        self.gates = 0
        self.outputs = ["Z"]

    def node(self):
        self.nodes += 1
        return f"m{self.nodes}"

    def gate(self):
        self.gates += 1
        return f"g{self.gates}"

    def output(self):
        if self.draw.random() < 0.3 and len(self.outputs) < 3:
            self.outputs.append("XY"[len(self.outputs) - 1])
        return self.draw.choice(self.outputs)

    def width(self, row, legs):
        """A whole number of the row's legs, now and then a track off or a range."""
        width = min(WIDEST[row], self.step[row] * legs)
        roll = self.draw.random()
        if roll < 0.15:
            return max(2, width - 1), width
        if roll < 0.3 and width < WIDEST[row]:
            return width, min(WIDEST[row], width + self.draw.choice((1, 2)))
        if roll < 0.4:
            width = min(WIDEST[row], max(2, width + self.draw.choice((-1, 1))))
        return width, width

    def add(self, row, source, gate, drain, widths):
        if self.draw.random() < 0.5:
            source, drain = drain, source
        self.devices.append((row, source, gate, drain) + tuple(widths))

    def legs(self, most=3):
        return self.draw.randint(1, most)


# MOTIFS

def inverter(cell, gate=None):
    gate, out = gate or cell.gate(), cell.output()
    for row in "np":
        cell.add(row, RAILS[row], gate, out, cell.width(row, cell.legs()))


def stack(cell):
    """Series devices to one rail and parallel devices to the other, as in a NAND or NOR."""
    out = cell.output()
    gates = [cell.gate() for _ in range(cell.draw.choice((2, 2, 3)))]
    series, parallel = cell.draw.choice(("np", "pn"))
    legs = cell.legs()
    upper = out
    for k, gate in enumerate(gates):
        lower = RAILS[series] if k == len(gates) - 1 else cell.node()
        cell.add(series, upper, gate, lower, cell.width(series, legs))
        upper = lower
    for gate in gates:
        cell.add(parallel, RAILS[parallel], gate, out, cell.width(parallel, max(1, legs - 1)))


def tristate(cell):
    out = cell.output()
    data, enable = cell.gate(), cell.gate()
    legs = cell.legs()
    for row in "np":
        inner = cell.node()
        cell.add(row, RAILS[row], data, inner, cell.width(row, legs))
        cell.add(row, inner, enable, out, cell.width(row, legs))


def and_or(cell):
    """A series pair with a third device across it, and its dual, as in an AOI21."""
    out = cell.output()
    first, second, third = cell.gate(), cell.gate(), cell.gate()
    looped, dual = cell.draw.choice(("np", "pn"))
    inner, other = cell.node(), cell.node()
    legs = cell.legs(2)
    cell.add(looped, out, first, inner, cell.width(looped, legs))
    cell.add(looped, inner, second, RAILS[looped], cell.width(looped, legs))
    cell.add(looped, out, third, RAILS[looped], cell.width(looped, legs))
    cell.add(dual, RAILS[dual], first, other, cell.width(dual, legs))
    cell.add(dual, RAILS[dual], second, other, cell.width(dual, legs))
    cell.add(dual, other, third, out, cell.width(dual, legs))


def pass_gates(cell):
    """Two transmission gates onto the input of an inverter, as in a multiplexer."""
    node = cell.node()
    select, select_bar = cell.gate(), cell.gate()
    legs = cell.draw.choice((1, 2, 2))
    for data in (cell.node(), cell.node()):
        cell.add("n", data, select, node, cell.width("n", legs))
        cell.add("p", data, select_bar, node, cell.width("p", legs))
        select, select_bar = select_bar, select
    inverter(cell, node)


def split_pass(cell):
    """A wide transmission gate drawn as two equal halves."""
    data, node = cell.node(), cell.node()
    select, select_bar = cell.gate(), cell.gate()
    for row, gate in (("n", select), ("p", select_bar)):
        widths = cell.width(row, cell.legs())
        cell.add(row, data, gate, node, widths)
        cell.add(row, data, gate, node, widths)


def split_device(cell):
    """A device of one row drawn as two equal halves on nets of its own."""
    row = cell.draw.choice("np")
    data, node, gate = cell.node(), cell.node(), cell.gate()
    widths = cell.width(row, cell.legs())
    cell.add(row, data, gate, node, widths)
    cell.add(row, data, gate, node, widths)


def pass_device(cell):
    row = cell.draw.choice("np")
    cell.add(row, cell.node(), cell.gate(), cell.output(), cell.width(row, cell.legs()))


MOTIFS = (inverter, inverter, stack, tristate, and_or, pass_gates, split_pass, split_device, pass_device)


# CASES

def draw_cell(draw, count):
    """A cell of exactly `count` transistors."""
    while True:
        cell = Cell(draw)
        while len(cell.devices) < count:
            saved = list(cell.devices), cell.nodes, cell.gates, list(cell.outputs)
            draw.choice(MOTIFS)(cell)
            if len(cell.devices) > count:
                cell.devices, cell.nodes, cell.gates, cell.outputs = saved
                pass_device(cell)
        if {row for row, *_ in cell.devices} == {"n", "p"}:
            return cell


def case_text(cell, title):
    lines = [title, HEADER.rstrip("\n")]
    numbers = {"n": 0, "p": 0}
    for row, source, gate, drain, width_min, width_max in sorted(cell.devices, key=lambda d: d[0]):
        numbers[row] += 1
        lines.append(f"t {row}{numbers[row]} {row} {source} {gate} {drain} {width_min} {width_max}")
    return "\n".join(lines) + "\n"


def write(directory, name, text):
    with open(os.path.join(directory, name), "w", encoding="utf-8") as stream:
        stream.write(text)


def main(argv=None):
    here = os.path.dirname(os.path.abspath(__file__))
    parser = argparse.ArgumentParser(prog="generate.py")
    parser.add_argument("directory", nargs="?",
                        default=os.path.normpath(os.path.join(here, "..", "cases", "fold", "generated")))
    parser.add_argument("--bench", metavar="DIR")
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(argv)
    draw = random.Random(options.seed)

    if options.bench:
        os.makedirs(options.bench, exist_ok=True)
        title = f"# tests/reference/generate.py --bench wrote this case (seed {options.seed})"
        for count in BENCH:
            for k in range(1, BENCH_EACH + 1):
                write(options.bench, f"bench{count}_{k}.case", case_text(draw_cell(draw, count), title))
        return 0

    os.makedirs(options.directory, exist_ok=True)
    title = f"# tests/reference/generate.py wrote this case (seed {options.seed})"
    for k in range(CASES):
        count = FEWEST + k * (MOST - FEWEST) // (CASES - 1)
        write(options.directory, f"gen{k + 1:02d}.case", case_text(draw_cell(draw, count), title))
    return 0


if __name__ == "__main__":
    sys.exit(main())
