#!/usr/bin/env python3
import argparse
import heapq
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field

DEFAULT_CONFLICTS = 100_000
DEFAULT_SEED = 1

# Splits of the transistors that span rows, the most the exact solver takes
SPLITS = 5000

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
WHOLE = re.compile(r"(0|[1-9][0-9]*)\Z")
LEGS = re.compile(r"(?:([A-Za-z_][A-Za-z0-9_]*):)?([1-9][0-9]*)x([1-9][0-9]*)\Z")


class InputError(Exception):
    pass


class SolveError(Exception):
    pass


@dataclass
class Transistor:
    name: str
    rows: tuple
    source: str
    gate: str
    drain: str
    width_min: int
    width_max: int


@dataclass
class Merge:
    first: str
    second: str
    zone: int


@dataclass
class Case:
    path: str
    rows: list = field(default_factory=list)
    sizes: dict = field(default_factory=dict)  # row or merged row -> (least, greatest)
    gap_same: int = None
    gap_diff: int = None
    budget: int = None
    budgets: list = field(default_factory=list)  # (limit, rows)
    merges: dict = field(default_factory=dict)  # merged row -> Merge
    wire: bool = None
    transistors: list = field(default_factory=list)

    def row_transistors(self, row):
        """Transistors held by this row alone."""
        return [t for t in self.transistors if t.rows == (row,)]

    @property
    def double(self):
        return bool(self.merges) or any(len(t.rows) > 1 for t in self.transistors)

    def merge_of(self, row):
        return next((merged for merged, m in self.merges.items() if row in (m.first, m.second)), None)


@dataclass
class Result:
    status: str  # optimal, limit or infeasible
    width: int
    conflicts: int = 0
    branches: int = 0
    rows: dict = None  # row -> width, for a folding
    blocks: dict = None  # merged row -> width of its block, for a folding


# LEG COUNTS

def leg_counts(transistor, least, greatest):
    """Leg counts n whose sums n * least .. n * greatest meet the interval."""
    return [n for n in range(1, transistor.width_max // least + 1)
            if n * greatest >= transistor.width_min]


def meetable(transistor, least, greatest):
    return bool(leg_counts(transistor, least, greatest))


def part(transistor, row, width):
    """The share of a transistor that one of its rows holds."""
    return Transistor(transistor.name, (row,), transistor.source, transistor.gate,
                      transistor.drain, width, width)


def part_widths(case, transistor, row):
    least, greatest = case.sizes[row]
    return [w for w in range(least, transistor.width_max + 1)
            if meetable(part(transistor, row, w), least, greatest)]


def splittable(case, transistor):
    reach = {0}
    for row in transistor.rows:
        widths = part_widths(case, transistor, row)
        reach |= {total + w for total in reach for w in widths if total + w <= transistor.width_max}
    return any(w >= transistor.width_min for w in reach)


def splits(case, transistor, limit):
    """Every way to share a transistor's width among its rows, 0 for a row left out."""
    options = [[0] + part_widths(case, transistor, row) for row in transistor.rows]
    found = []

    def extend(prefix, total):
        if len(prefix) == len(options):
            if total >= transistor.width_min:
                found.append(tuple(prefix))
                if len(found) > limit:
                    raise SolveError(f"transistor {transistor.name} splits over its rows in more "
                                     f"than {limit} ways, too many for the reference")
            return
        for w in options[len(prefix)]:
            if total + w <= transistor.width_max:
                extend(prefix + [w], total + w)

    extend([], 0)
    return found


# CASE READER

def read_lines(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error.strerror or error})")
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, fields


def whole(text, where, what, least=1):
    if not WHOLE.match(text) or int(text) < least:
        kind = "a whole number" if least == 0 else "a positive whole number"
        raise InputError(f"{where}: {what} must be {kind} in decimal, not '{text}'")
    return int(text)


def name(text, where, what):
    if not NAME.match(text):
        raise InputError(f"{where}: {what} '{text}' is not a plain name")
    return text


def read_case(path):
    case = Case(path)
    seen = set()

    def once(key, where, what):
        if key in seen:
            raise InputError(f"{where}: second {what} line")
        seen.add(key)

    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        keyword, arguments = fields[0], fields[1:]

        if keyword == "rows":
            once("rows", where, "rows")
            if not arguments:
                raise InputError(f"{where}: rows needs at least one row name")
            for row in arguments:
                name(row, where, "row")
                if row in case.rows:
                    raise InputError(f"{where}: row {row} given twice")
                case.rows.append(row)

        elif keyword == "size":
            if len(arguments) != 3:
                raise InputError(f"{where}: size needs ROW LEAST GREATEST")
            row = arguments[0]
            if row not in case.rows:
                raise InputError(f"{where}: unknown row '{row}'")
            once(("size", row), where, f"size {row}")
            least = whole(arguments[1], where, "least leg size")
            greatest = whole(arguments[2], where, "greatest leg size")
            if least > greatest:
                raise InputError(f"{where}: size range {least} to {greatest} of row {row} is empty")
            case.sizes[row] = (least, greatest)

        elif keyword == "gap":
            if len(arguments) != 2 or arguments[0] not in ("same", "diff"):
                raise InputError(f"{where}: gap needs 'same N' or 'diff N'")
            once(("gap", arguments[0]), where, f"gap {arguments[0]}")
            value = whole(arguments[1], where, f"gap {arguments[0]}", least=0)
            if arguments[0] == "same":
                case.gap_same = value
            else:
                case.gap_diff = value

        elif keyword == "budget":
            if not arguments:
                raise InputError(f"{where}: budget needs a number and, to bound only some rows, their names")
            limit = whole(arguments[0], where, "budget")
            if len(arguments) == 1:
                once("budget", where, "budget")
                case.budget = limit
                case.budgets.append((limit, None))
                continue
            named = []
            for row in arguments[1:]:
                if row in case.merges:
                    raise InputError(f"{where}: merged row {row} has no maximum of its own; "
                                     f"budget its rows instead")
                if row not in case.rows:
                    raise InputError(f"{where}: unknown row '{row}'")
                if row in named:
                    raise InputError(f"{where}: row {row} given twice in one budget")
                named.append(row)
            case.budgets.append((limit, tuple(named)))

        elif keyword == "merge":
            if len(arguments) != 4:
                raise InputError(f"{where}: merge needs NAME ROW ROW ZONE")
            merged, first, second = (name(text, where, what) for text, what in
                                     zip(arguments[:3], ("merged row", "row", "row")))
            for row in (first, second):
                if row not in case.rows:
                    raise InputError(f"{where}: unknown row '{row}'")
            if first == second:
                raise InputError(f"{where}: row {first} cannot merge with itself")
            if merged in case.rows:
                raise InputError(f"{where}: merged row {merged} is already a row")
            if merged in case.merges:
                raise InputError(f"{where}: merged row {merged} given twice")
            for row in (first, second):
                if case.merge_of(row):
                    raise InputError(f"{where}: row {row} is already merged into {case.merge_of(row)}")

            # The format has no polarity, so a p row is told by its name.
            for row in (first, second):
                if not row.startswith("p"):
                    raise InputError(f"{where}: only p rows merge, and row {row} is not named p...")
                if row not in case.sizes:
                    raise InputError(f"{where}: merge {merged} comes before the size line of row {row}")
            zone = whole(arguments[3], where, f"zone of {merged}")
            case.merges[merged] = Merge(first, second, zone)
            (first_least, first_greatest), (second_least, second_greatest) = (
                case.sizes[first], case.sizes[second])
            case.sizes[merged] = (first_least + zone + second_least, first_greatest + zone + second_greatest)

        elif keyword == "wire":
            if len(arguments) != 1 or arguments[0] not in ("on", "off"):
                raise InputError(f"{where}: wire needs 'on' or 'off'")
            once("wire", where, "wire")
            case.wire = arguments[0] == "on"

        elif keyword == "t":
            if len(arguments) != 7:
                raise InputError(f"{where}: t needs NAME ROW SOURCE GATE DRAIN MIN MAX, "
                                 f"{len(arguments)} fields given")
            label = name(arguments[0], where, "transistor")
            rows = tuple(name(row, where, "row") for row in arguments[1].split(","))
            source, gate, drain = (name(text, where, what) for text, what in
                                   zip(arguments[2:5], ("source", "gate", "drain")))
            for row in rows:
                if row not in case.rows and row not in case.merges:
                    raise InputError(f"{where}: unknown row '{row}'")
                if rows.count(row) > 1:
                    raise InputError(f"{where}: row {row} given twice for transistor {label}")
                if row not in case.sizes:
                    raise InputError(f"{where}: transistor {label} comes before the size line of row {row}")
            if any(t.name == label for t in case.transistors):
                raise InputError(f"{where}: transistor {label} given twice")
            width_min = whole(arguments[5], where, f"least width of {label}")
            width_max = whole(arguments[6], where, f"greatest width of {label}")
            if width_min > width_max:
                raise InputError(f"{where}: transistor {label} has min {width_min} above max {width_max}")
            transistor = Transistor(label, rows, source, gate, drain, width_min, width_max)
            if len(rows) == 1:
                least, greatest = case.sizes[rows[0]]
                if not meetable(transistor, least, greatest):
                    raise InputError(f"{where}: no legs of {least} to {greatest} tracks meet "
                                     f"[{width_min}, {width_max}] of transistor {label}")
            elif not splittable(case, transistor):
                raise InputError(f"{where}: no legs of rows {', '.join(rows)} meet "
                                 f"[{width_min}, {width_max}] of transistor {label}")
            case.transistors.append(transistor)

        else:
            raise InputError(f"{where}: unknown line '{keyword}'")

    for key, what in (("rows", "rows"), (("gap", "same"), "gap same"),
                      (("gap", "diff"), "gap diff"), ("wire", "wire")):
        if key not in seen:
            raise InputError(f"{path}: no {what} line")
    if not case.transistors:
        raise InputError(f"{path}: no transistor")
    case.budgets = [(limit, tuple(case.rows) if named is None else named) for limit, named in case.budgets]

    # Rows that share legs are counted size group by size group, which is
    # the shortest order only while a bridge is no narrower than a break.
    if case.double and case.gap_diff < case.gap_same:
        raise InputError(f"{path}: gap diff {case.gap_diff} below gap same {case.gap_same} is not "
                         f"modelled with merged rows or transistors over several rows")
    return case


def read_folding(path, case):
    """Transistor name -> row -> size -> legs."""
    folding = {}
    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        if fields[0] != "fold" or len(fields) < 3:
            raise InputError(f"{where}: expected 'fold NAME COUNTxSIZE ...'")
        label = fields[1]
        transistor = next((t for t in case.transistors if t.name == label), None)
        if transistor is None:
            raise InputError(f"{where}: unknown transistor '{label}'")
        if label in folding:
            raise InputError(f"{where}: transistor {label} folded twice")
        legs = {}
        for text in fields[2:]:
            match = LEGS.match(text)
            if not match:
                raise InputError(f"{where}: '{text}' is not COUNTxSIZE or ROW:COUNTxSIZE")
            row, count, size = match[1], int(match[2]), int(match[3])
            if row is None:
                if len(transistor.rows) > 1:
                    raise InputError(f"{where}: transistor {label} spans rows, so '{text}' needs its row "
                                     f"as ROW:COUNTxSIZE")
                row = transistor.rows[0]
            elif row not in transistor.rows:
                raise InputError(f"{where}: transistor {label} has no legs in row {row}")
            sizes = legs.setdefault(row, {})
            if size in sizes:
                within = "" if len(transistor.rows) == 1 else f" in row {row}"
                raise InputError(f"{where}: size {size} of {label}{within} given twice")
            least, greatest = case.sizes[row]
            if not least <= size <= greatest:
                raise InputError(f"{where}: size {size} of {label} is outside {least} to "
                                 f"{greatest} of row {row}")
            sizes[size] = count
        total = sum(count * size for sizes in legs.values() for size, count in sizes.items())
        if not transistor.width_min <= total <= transistor.width_max:
            raise InputError(f"{where}: legs of {label} sum to {total}, outside "
                             f"[{transistor.width_min}, {transistor.width_max}]")
        folding[label] = legs

    for transistor in case.transistors:
        if transistor.name not in folding:
            raise InputError(f"{path}: no fold line for transistor {transistor.name}")
    check_budgets(path, case, folding)
    return folding


def within_budgets(case, caps):
    """True if the row maxima `caps` (row -> tracks, absent for 0) meet every budget."""
    return all(sum(caps.get(row, 0) for row in rows) <= limit for limit, rows in case.budgets)


def check_budgets(path, case, folding):
    greatest = {}
    for legs in folding.values():
        for row, sizes in legs.items():
            greatest[row] = max(greatest.get(row, 0), max(sizes))

    if not any(merged in greatest for merged in case.merges):
        for limit, rows in case.budgets:
            total = sum(greatest.get(row, 0) for row in rows)
            if total > limit:
                named = "the rows" if rows == tuple(case.rows) else "rows " + " ".join(rows)
                raise InputError(f"{path}: greatest leg sizes of {named} sum to {total}, "
                                 f"above the budget {limit}")
        return

    # Each merged leg needs its two rows to reach its size less the zone,
    # and that can be shared between them in several ways.
    choices = []
    for merged, m in case.merges.items():
        if merged not in greatest:
            continue
        first_least, first_greatest = case.sizes[m.first]
        second_least, second_greatest = case.sizes[m.second]
        first_low = max(greatest.get(m.first, 0), first_least)
        second_low = max(greatest.get(m.second, 0), second_least)
        pairs = []
        for first in range(first_low, first_greatest + 1):
            second = max(second_low, greatest[merged] - m.zone - first)
            if second <= second_greatest:
                pairs.append({m.first: first, m.second: second})
        choices.append(pairs)
    for pairs in itertools.product(*choices):
        caps = {row: greatest.get(row, 0) for row in case.rows}
        for pair in pairs:
            caps.update(pair)
        if within_budgets(case, caps):
            return
    raise InputError(f"{path}: no row maxima that hold the legs of the folding meet the budgets")


# SOLVER

cp_model = None


def load_solver():
    """Load OR-Tools once the inputs are read.

    It takes about a second to load, and an input error should be reported
    without that wait.
    """
    global cp_model

    # OR-Tools loads numpy, whose BLAS starts a pool of spinning threads. The
    # solver runs on one core, so one BLAS thread is enough.
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    from ortools.sat.python import cp_model as module
    cp_model = module


def run(model, settings):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = settings.seed
    solver.parameters.max_number_of_conflicts = settings.conflicts
    solver.parameters.linearization_level = 2

    # Probing in presolve and lazy LP rows are turned off, because on these
    # route models they about doubled the solve time.
    solver.parameters.cp_model_probing_level = 0
    solver.parameters.add_lp_constraints_lazily = False
    status = solver.Solve(model)
    if status == cp_model.MODEL_INVALID:
        raise SolveError(f"invalid model: {model.Validate()}")
    return solver, status


# EXPLICIT ARRANGEMENTS

def sequence_width(sequence, case):
    """Slots taken by legs (transistor, size, left, right) placed in this order."""
    width = len(sequence)
    for (_, size, _, right), (_, next_size, next_left, _) in zip(sequence, sequence[1:]):
        if size != next_size:
            width += case.gap_diff
        elif right != next_left:
            width += case.gap_same
    return width


def walked(transistors, legs, case):
    """A row built by walking the legs of each size from net to net."""
    strips = []
    for size in sorted({s for counts in legs for s in counts}):
        remaining = [(index, t.source, t.drain) for index, (t, counts) in enumerate(zip(transistors, legs))
                     for _ in range(counts.get(size, 0))]
        while remaining:
            degree = {}
            for _, source, drain in remaining:
                degree[source] = degree.get(source, 0) + 1
                degree[drain] = degree.get(drain, 0) + 1
            odd = sorted(net for net, d in degree.items() if d % 2)
            net = odd[0] if odd else remaining[0][1]
            piece = []
            while True:
                choices = [(leg, leg[2] if leg[1] == net else leg[1]) for leg in remaining if net in leg[1:]]
                if not choices:
                    break

                # Walk on towards nets that still have legs, to avoid ending early.
                leg, far = max(choices, key=lambda choice: degree[choice[1]] - (choice[1] != net))
                remaining.remove(leg)
                degree[net] -= 1
                degree[far] -= 1
                piece.append((leg[0], size, net, far))
                net = far
            strips.append(piece)
    return arrange(strips, case)


def widest_legs(transistor, least, greatest):
    """Fewest legs, as many of them as wide as the row allows."""
    count = leg_counts(transistor, least, greatest)[0]
    remaining = max(transistor.width_min, count * least)
    legs = {}
    for k in range(count, 0, -1):
        size = min(greatest, remaining - (k - 1) * least)
        legs[size] = legs.get(size, 0) + 1
        remaining -= size
    return legs


def even_legs(count, total):
    base, extra = divmod(total, count)
    legs = {base: count - extra}
    if extra:
        legs[base + 1] = extra
    return legs


def aimed_legs(transistor, least, greatest, size):
    """Legs as close to `size` tracks as the interval allows."""
    best = None
    for count in leg_counts(transistor, least, greatest):
        for total in range(max(transistor.width_min, count * least),
                           min(transistor.width_max, count * greatest) + 1):
            key = (abs(total - count * size), count, total)
            best = min(best or key, key)
    return even_legs(best[1], best[2])


def fewest_legs(transistor, least, greatest):
    """Fewest legs, their sizes as even as possible."""
    count = leg_counts(transistor, least, greatest)[0]
    return even_legs(count, max(transistor.width_min, count * least))


# POSITIONAL MODEL

def arrange(strips, case):
    """Strips in a row order of least width, as one leg sequence."""
    strips = sorted(strips, key=lambda piece: piece[0][1])
    if case.gap_diff >= case.gap_same:
        return [leg for piece in strips for leg in piece]

    # A bridge is cheaper than a break here, so sizes alternate where they can.
    pending = {}
    for piece in strips:
        pending.setdefault(piece[0][1], []).append(piece)
    sequence = []
    while pending:
        last = sequence[-1][1] if sequence else None
        size = min(pending, key=lambda s: (s == last, -len(pending[s]), s))
        sequence += pending[size].pop()
        if not pending[size]:
            del pending[size]
    return sequence


def clusters(transistors):
    """Index of the cluster of nets that each transistor's source and drain join."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for t in transistors:
        parent[root(t.source)] = root(t.drain)
    names = sorted({root(t.source) for t in transistors})
    return [names.index(root(t.source)) for t in transistors]


class Row:
    """One row under a cap on its leg size, or with its legs fixed.

    No row is narrower than `lower`, and `upper` is the width of a row that
    has been built, so the row is solved once they meet.
    """

    def __init__(self, case, transistors, least, greatest, settings, fixed=None):
        self.case = case
        self.transistors = transistors
        self.least = least
        self.greatest = greatest
        self.settings = settings
        self.fixed = fixed
        self.conflicts = 0
        self.branches = 0
        if fixed is None:
            self.fewest = [leg_counts(t, least, greatest)[0] for t in transistors]
            self.most = [leg_counts(t, least, greatest)[-1] for t in transistors]
            foldings = [[fewest_legs(t, least, greatest) for t in transistors],
                        [widest_legs(t, least, greatest) for t in transistors]]
            foldings += [[aimed_legs(t, least, greatest, size) for t in transistors]
                         for size in range(least, greatest + 1)]
        else:
            self.fewest = self.most = [sum(counts.values()) for counts in fixed]
            foldings = [fixed]

        # Strips never join two clusters, so each cluster past the first costs
        # at least one gap. This only limits the legs offered to the model,
        # and the model proves every width below the optimum impossible.
        self.cluster_gaps = min(case.gap_same, case.gap_diff) * (len(set(clusters(transistors))) - 1)
        self.lower = sum(self.fewest)
        self.upper = min(sequence_width(walked(transistors, legs, case), case) for legs in foldings)

    def fits(self, width):
        """True if a row of at most `width` slots exists, None if not proved.

        Widths are tried upwards from the lower bound, which keeps the models
        small, so the first row found is also the narrowest.
        """
        while self.lower <= width and self.lower < self.upper:
            model, arcs, candidates = self.model(self.lower)
            solver, status = run(model, self.settings)
            self.conflicts += solver.NumConflicts()
            self.branches += solver.NumBranches()
            if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                self.upper = self.rebuild(solver, arcs, candidates, self.lower)
            elif status == cp_model.INFEASIBLE:
                self.lower += 1
            else:
                return None
        return self.upper <= width

    def solve(self):
        """Narrowest row."""
        if self.fits(self.upper - 1) is None:
            return Result("limit", self.upper, self.conflicts, self.branches)
        return Result("optimal", self.upper, self.conflicts, self.branches)

    def offer(self, width):
        """Legs of each size that a transistor may take within `width` slots."""
        if self.fixed is not None:
            return self.fixed, self.fewest, self.most
        spare = max(0, width - self.cluster_gaps - sum(self.fewest))
        most = [min(m, f + spare) for f, m in zip(self.fewest, self.most)]
        offer = []
        for t, fewest, greatest_count in zip(self.transistors, self.fewest, most):
            counts = {}
            for size in range(self.least, min(self.greatest, t.width_max) + 1):
                counts[size] = max((j for n in range(fewest, greatest_count + 1)
                                    for j in range(n + 1)
                                    if j * size + (n - j) * self.least <= t.width_max
                                    and j * size + (n - j) * self.greatest >= t.width_min), default=0)
            offer.append(counts)
        return offer, self.fewest, most

    def model(self, width):
        """Every row of at most `width` slots, read as strips.

        A strip is a run of legs in which each neighbour pair has one size and
        meets on one net, and strips are parted by empty slots. Each strip is a
        route from node 0 through the two end nodes of each of its legs,
        entering a leg at its left end. A leg left out loops on both end nodes.
        """
        case = self.case
        offer, fewest, most = self.offer(width)
        candidates = [(index, size, k) for index, counts in enumerate(offer)
                      for size, count in sorted(counts.items()) for k in range(count)]

        model = cp_model.CpModel()
        used = [model.NewBoolVar(f"used{i}") for i in range(len(candidates))]
        arcs, starts, by_size, ends = [], [], {}, []
        for i, (index, size, k) in enumerate(candidates):
            t = self.transistors[index]
            source, drain = 2 * i + 1, 2 * i + 2
            ends += [(source, i, t.source), (drain, i, t.drain)]
            forward = model.NewBoolVar(f"forward{i}")
            backward = model.NewBoolVar(f"backward{i}")
            model.Add(forward + backward == used[i])
            if t.source == t.drain:
                model.Add(backward == 0)
            arcs += [(source, drain, forward), (drain, source, backward),
                     (source, source, used[i].Not()), (drain, drain, used[i].Not())]
            by_size.setdefault(size, []).append(i)
            if k:
                model.AddImplication(used[i], used[i - 1])

        for node, i, net in ends:
            begin = model.NewBoolVar(f"begin{node}")
            finish = model.NewBoolVar(f"finish{node}")
            arcs += [(0, node, begin), (node, 0, finish)]
            starts.append((i, begin))
            for other, j, other_net in ends:
                if j != i and other_net == net and candidates[j][1] == candidates[i][1]:
                    arcs.append((node, other, model.NewBoolVar(f"share{node}_{other}")))
        model.AddMultipleCircuit(arcs)

        # transistor widths
        for index, t in enumerate(self.transistors):
            mine = [i for i, c in enumerate(candidates) if c[0] == index]
            model.AddLinearConstraint(sum(used[i] for i in mine), fewest[index], most[index])
            model.AddLinearConstraint(sum(candidates[i][1] * used[i] for i in mine),
                                      t.width_min, t.width_max)

        # A strip never leaves one size and one cluster of nets that the row's
        # transistors join, so every such group holding a leg begins a strip.
        # The search needs this to see past a group that the routes would
        # otherwise close on itself.
        cluster = clusters(self.transistors)
        groups = {}
        for node, (i, _) in enumerate(starts):
            index, size, _ = candidates[i]
            groups.setdefault((cluster[index], size), []).append(node)
        for key, nodes in sorted(groups.items()):
            present = model.NewBoolVar(f"group{key}")
            for node in nodes:
                model.AddImplication(used[starts[node][0]], present)
            model.Add(sum(starts[node][1] for node in nodes) >= present)

        # slots
        strips = {size: sum(b for i, b in starts if candidates[i][1] == size) for size in by_size}
        count = sum(used)
        if case.gap_diff >= case.gap_same:
            sizes_used = []
            for size, members in sorted(by_size.items()):
                present = model.NewBoolVar(f"size{size}")
                model.AddMaxEquality(present, [used[i] for i in members])
                model.Add(strips[size] >= present)
                sizes_used.append(present)
            slots = (count + case.gap_same * (sum(strips.values()) - sum(sizes_used))
                     + case.gap_diff * (sum(sizes_used) - 1))
        else:
            # The fewest breaks between strips is what the commonest size
            # cannot avoid once every other strip is used to part it.
            same = model.NewIntVar(0, len(candidates), "same")
            total = sum(strips.values())
            for size in by_size:
                model.Add(same >= 2 * strips[size] - total - 1)
            slots = count + case.gap_same * same + case.gap_diff * (total - 1 - same)
        model.Add(slots <= width)
        return model, arcs, candidates

    def rebuild(self, solver, arcs, candidates, width):
        """The row that the routes describe, counted again slot by slot."""
        successor = {tail: head for tail, head, literal in arcs
                     if tail != head and solver.BooleanValue(literal)}
        strips = []
        for tail, head, literal in arcs:
            if tail == 0 and solver.BooleanValue(literal):
                piece, node = [], head
                while node != 0:
                    index, size, _ = candidates[(node - 1) // 2]
                    t = self.transistors[index]
                    ends = (t.source, t.drain) if node % 2 else (t.drain, t.source)
                    piece.append((index, size) + ends)
                    node = successor[successor[node]]
                strips.append(piece)
        sequence = arrange(strips, self.case)
        taken = sequence_width(sequence, self.case)
        if not self.lower <= taken <= width or not self.complete(sequence):
            raise SolveError(f"the routes of a row of {width} slots do not make one")
        return taken

    def complete(self, sequence):
        """Every transistor has its legs and only legs of the row's sizes."""
        for index, t in enumerate(self.transistors):
            sizes = [size for leg, size, _, _ in sequence if leg == index]
            if self.fixed is not None:
                if sorted(sizes) != sorted(s for s, n in self.fixed[index].items() for _ in range(n)):
                    return False
            elif not t.width_min <= sum(sizes) <= t.width_max:
                return False
            if any(not self.least <= s <= self.greatest for s in sizes):
                return False
        return True


# COUNT MODEL WITHOUT ECC

def fold_without_ecc(case, settings):
    """Least area when every G(row, size) is taken as one connected graph."""
    model = cp_model.CpModel()
    largest = sum(t.width_max for t in case.transistors) * (1 + max(case.gap_same, case.gap_diff))
    if case.merges:
        largest += 2 + case.gap_diff
    area = model.NewIntVar(0, largest, "area")
    active = [merged for merged in case.merges if any(merged in t.rows for t in case.transistors)]
    paired = {row for merged in active for row in (case.merges[merged].first, case.merges[merged].second)}
    caps, counts, widths = {}, {}, {}
    for row in case.rows + list(case.merges):
        transistors = [t for t in case.transistors if row in t.rows]
        if not transistors:
            continue
        least, greatest = case.sizes[row]
        sizes = range(least, greatest + 1)
        count = {(index, s): model.NewIntVar(0, t.width_max // s, f"count_{row}_{t.name}_{s}")
                 for index, t in enumerate(transistors) for s in sizes}
        for index, t in enumerate(transistors):
            counts.update({(t.name, row, s): count[index, s] for s in sizes})
            if len(t.rows) == 1:
                model.AddLinearConstraint(sum(s * count[index, s] for s in sizes), t.width_min, t.width_max)

        used = {s: model.NewBoolVar(f"used_{row}_{s}") for s in sizes}
        breaks = []
        for s in sizes:
            for index in range(len(transistors)):
                model.Add(count[index, s] == 0).OnlyEnforceIf(used[s].Not())
            odd = []
            for v in sorted({net for t in transistors for net in (t.source, t.drain)}):
                degree = sum(count[index, s] for index, t in enumerate(transistors)
                             if (t.source == v) != (t.drain == v))
                half = model.NewIntVar(0, largest, "")
                parity = model.NewBoolVar(f"odd_{row}_{s}_{v}")
                model.Add(degree == 2 * half + parity)
                odd.append(parity)
            size_breaks = model.NewIntVar(0, largest, f"breaks_{row}_{s}")
            model.Add(2 * size_breaks >= sum(odd) - 2)
            breaks.append(size_breaks)

        # A row with no legs counts minus one bridge, which stays below any area.
        width = (sum(count.values()) + case.gap_same * sum(breaks)
                 + case.gap_diff * (sum(used.values()) - 1))
        if row in case.merges:
            widths[row] = (width, used)
            continue
        model.Add(area >= width)
        if row in paired:
            widths[row] = (width, used)
        if any(len(t.rows) == 1 for t in transistors):
            cap = model.NewIntVar(least, greatest, f"cap_{row}")
        else:
            cap = model.NewIntVarFromDomain(cp_model.Domain.FromIntervals([[0, 0], [least, greatest]]),
                                            f"cap_{row}")
        for s in sizes:
            model.Add(cap >= s).OnlyEnforceIf(used[s])
        caps[row] = cap

    for t in case.transistors:
        if len(t.rows) > 1:
            model.AddLinearConstraint(sum(s * variable for (label, _, s), variable in counts.items()
                                          if label == t.name), t.width_min, t.width_max)

    # MERGED ROWS
    for merged in active:
        m = case.merges[merged]
        block, merged_sizes = widths[merged]
        present = model.NewBoolVar(f"present_{merged}")
        model.AddMaxEquality(present, list(merged_sizes.values()))
        for row in (m.first, m.second):
            least, greatest = case.sizes[row]
            if row not in caps:
                caps[row] = model.NewIntVarFromDomain(
                    cp_model.Domain.FromIntervals([[0, 0], [least, greatest]]), f"cap_{row}")
            model.Add(caps[row] >= least).OnlyEnforceIf(present)
            model.Add(area >= block + 2).OnlyEnforceIf(present)
            if row in widths:
                own, own_sizes = widths[row]
                mine = model.NewBoolVar(f"own_{row}")
                model.AddMaxEquality(mine, list(own_sizes.values()))
                model.Add(area >= 1 + block + case.gap_diff + own).OnlyEnforceIf([present, mine])
        for s, flag in merged_sizes.items():
            model.Add(caps[m.first] + caps[m.second] >= s - m.zone).OnlyEnforceIf(flag)

    for limit, rows in case.budgets:
        named = [caps[row] for row in rows if row in caps]
        if named:
            model.Add(sum(named) <= limit)
    model.Minimize(area)

    solver, status = run(model, settings)
    conflicts, branches = solver.NumConflicts(), solver.NumBranches()
    if status == cp_model.OPTIMAL:
        return Result("optimal", round(solver.ObjectiveValue()), conflicts, branches)
    if status == cp_model.INFEASIBLE:
        return Result("infeasible", None, conflicts, branches)
    if status == cp_model.FEASIBLE:
        return Result("limit", round(solver.ObjectiveValue()), conflicts, branches)
    return Result("limit", largest, conflicts, branches)


# EXACT AREA

def fold_exact(case, settings):
    """Least area, each row solved positionally under a cap on its leg size.

    Areas are tried upwards. An area fits when some vector of caps within the
    budget has every row fit, and a row that fits under one cap fits under any
    larger cap, so only vectors that no other vector dominates are tried.
    """
    rows = [row for row in case.rows if case.row_transistors(row)]
    solvers = {}
    for row in rows:
        least, greatest = case.sizes[row]
        transistors = case.row_transistors(row)
        for cap in range(least, greatest + 1):
            if all(meetable(t, least, cap) for t in transistors):
                solvers[row, cap] = Row(case, transistors, least, cap, settings)
    vectors = [v for v in itertools.product(*([c for r, c in solvers if r == row] for row in rows))
               if within_budgets(case, dict(zip(rows, v)))]
    vectors = [v for v in vectors
               if not any(w != v and all(a >= b for a, b in zip(w, v)) for w in vectors)]
    if not vectors:
        raise SolveError("no folding fits the budget")
    rows_of = {v: [solvers[row, cap] for row, cap in zip(rows, v)] for v in vectors}

    def fits(row, cap, area):
        answer = solvers[row, cap].fits(area)
        for (other_row, other_cap), other in solvers.items():
            if other_row != row:
                continue
            if answer is False and other_cap < cap:
                other.lower = max(other.lower, area + 1)
            if answer is True and other_cap > cap:
                other.upper = min(other.upper, solvers[row, cap].upper)
        return answer

    area = min(max(r.lower for r in rows_of[v]) for v in vectors)
    while True:
        unknown = False
        for vector in vectors:
            answers = []
            for row, cap in sorted(zip(rows, vector), key=lambda rc: -solvers[rc].lower):
                answers.append(fits(row, cap, area))
                if answers[-1] is False:
                    break
            if all(answer is True for answer in answers):
                return summary(area, solvers.values(), "optimal")
            unknown = unknown or answers[-1] is not False
        if unknown:
            best = min(max(r.upper for r in rows_of[v]) for v in vectors)
            return summary(best, solvers.values(), "limit")
        area += 1


def layout_widths(case, widths):
    """Width of each row from the widths of its own strips and of its merged block.

    A used merged block sits in both its rows after one empty slot, and the
    row's own strips follow a bridge later; a row with none ends on a second
    empty slot.
    """
    result = {row: widths.get(row, 0) for row in case.rows}
    for merged, m in case.merges.items():
        block = widths.get(merged, 0)
        if block:
            for row in (m.first, m.second):
                own = widths.get(row, 0)
                result[row] = 1 + block + case.gap_diff + own if own else block + 2
    return result


# DOUBLE HEIGHT

def fold_double(case, settings):
    """Least area over every split of the transistors that span rows.

    Each split and each vector of row maxima within the budgets gives rows
    that are solved on their own, under a cap on their leg sizes; a merged
    row's cap is its two rows' maxima plus the zone. The combination of least
    lower bound is refined one row model at a time, so it is proved optimal
    once all of its rows are solved.
    """
    spanning = [t for t in case.transistors if len(t.rows) > 1]
    choices = [splits(case, t, SPLITS) for t in spanning]
    count = math.prod(len(c) for c in choices)
    if count > SPLITS:
        raise SolveError(f"the transistors over several rows split in {count} ways, "
                         f"more than the {SPLITS} the reference takes")

    families = {}
    lowest = {}

    def solver(row, parts, cap):
        key = (row, tuple((t.name, t.width_min, t.width_max) for t in parts))
        family = families.setdefault(key, {})
        if cap not in family:
            made = Row(case, parts, case.sizes[row][0], cap, settings)
            for other_cap, other in family.items():
                if other_cap > cap:
                    made.lower = max(made.lower, other.lower)
                else:
                    made.upper = min(made.upper, other.upper)
            made.family = family
            made.cap = cap
            family[cap] = made
        return family[cap]

    def first_cap(row, parts):
        key = (row, tuple((t.name, t.width_min, t.width_max) for t in parts))
        if key not in lowest:
            least, greatest = case.sizes[row]
            lowest[key] = next(cap for cap in range(least, greatest + 1)
                               if all(meetable(t, least, cap) for t in parts))
        return lowest[key]

    # COMBINATIONS
    combinations, frontiers = [], {}
    for choice in itertools.product(*choices):
        parts = {row: case.row_transistors(row) for row in case.rows + list(case.merges)}
        for t, widths in zip(spanning, choice):
            for row, width in zip(t.rows, widths):
                if width:
                    parts[row] = parts[row] + [part(t, row, width)]

        ranges = []
        for row in case.rows:
            least, greatest = case.sizes[row]
            if parts[row]:
                ranges.append((first_cap(row, parts[row]), greatest))
            elif parts.get(case.merge_of(row)):
                ranges.append((least, greatest))
            else:
                ranges.append((0, 0))
        needs = tuple((case.rows.index(m.first), case.rows.index(m.second),
                       first_cap(merged, parts[merged]) - m.zone)
                      for merged, m in case.merges.items() if parts[merged])
        key = (tuple(ranges), needs)
        if key not in frontiers:
            frontiers[key] = frontier(case, ranges, needs)

        for vector in frontiers[key]:
            caps = dict(zip(case.rows, vector))
            terms = []
            for row in case.rows:
                merged = case.merge_of(row)
                if merged and parts[merged]:
                    m = case.merges[merged]
                    block = solver(merged, parts[merged], caps[m.first] + caps[m.second] + m.zone)
                    if parts[row]:
                        terms.append((1 + case.gap_diff, (block, solver(row, parts[row], caps[row]))))
                    else:
                        terms.append((2, (block,)))
                elif parts[row]:
                    terms.append((0, (solver(row, parts[row], caps[row]),)))
            combinations.append(terms)
    if not combinations:
        raise SolveError("no folding fits the budget")

    # SEARCH
    def bound(terms, side):
        return max(constant + sum(getattr(r, side) for r in rows) for constant, rows in terms)

    def every_solver():
        return [r for family in families.values() for r in family.values()]

    queue = [(bound(terms, "lower"), index) for index, terms in enumerate(combinations)]
    heapq.heapify(queue)
    while True:
        lower, index = heapq.heappop(queue)
        terms = combinations[index]
        if bound(terms, "lower") > lower:
            heapq.heappush(queue, (bound(terms, "lower"), index))
            continue
        ordered = sorted(terms, key=lambda term: -(term[0] + sum(r.lower for r in term[1])))
        open_rows = [r for _, rows in ordered for r in rows if r.lower < r.upper]
        if not open_rows:
            return summary(lower, every_solver(), "optimal")
        row = open_rows[0]
        if row.fits(row.lower) is None:
            best = min(bound(terms, "upper") for terms in combinations)
            return summary(best, every_solver(), "limit")
        for other_cap, other in row.family.items():
            if other_cap < row.cap:
                other.lower = max(other.lower, row.lower)
            if other_cap > row.cap:
                other.upper = min(other.upper, row.upper)
        heapq.heappush(queue, (bound(terms, "lower"), index))


def frontier(case, ranges, needs):
    """Vectors of row maxima within the budgets that no other such vector exceeds.

    The vectors allowed are closed downwards by the budgets and upwards by the
    merged rows' needs, so a vector is on the frontier when no single maximum
    can be raised by one.
    """
    def allowed(vector):
        return (all(vector[a] + vector[b] >= need for a, b, need in needs)
                and within_budgets(case, dict(zip(case.rows, vector))))

    found = []
    for vector in itertools.product(*(range(low, high + 1) for low, high in ranges)):
        if allowed(vector) and not any(
                vector[i] < ranges[i][1] and allowed(vector[:i] + (vector[i] + 1,) + vector[i + 1:])
                for i in range(len(vector))):
            found.append(vector)
    return found


def slot_count(case, folding, settings):
    solvers, widths = [], {}
    for row in case.rows + list(case.merges):
        transistors = [t for t in case.transistors if row in folding[t.name]]
        if not transistors:
            continue
        legs = [folding[t.name][row] for t in transistors]
        if case.double:
            transistors = [part(t, row, sum(s * n for s, n in counts.items()))
                           for t, counts in zip(transistors, legs)]
        least, greatest = case.sizes[row]
        solver = Row(case, transistors, least, greatest, settings, fixed=legs)
        widths[row] = solver.solve().width
        solvers.append(solver)
    status = "optimal" if all(s.lower == s.upper for s in solvers) else "limit"
    rows = layout_widths(case, widths)
    result = summary(max(rows.values()), solvers, status)
    result.rows = rows
    result.blocks = {merged: widths.get(merged, 0) for merged in case.merges}
    return result


def summary(width, solvers, status):
    solvers = list(solvers)
    return Result(status, width, sum(s.conflicts for s in solvers), sum(s.branches for s in solvers))


# MAIN

def solve_case(path, folding_path, settings):
    """Figure lines and error lines of one case."""
    try:
        case = read_case(path)
        folding = read_folding(folding_path, case) if folding_path else None
        load_solver()

        exact = fold_double if case.double else fold_exact
        kinds = [("area", lambda: exact(case, settings)),
                 ("area_without_ecc", lambda: fold_without_ecc(case, settings))]
        if folding is not None:
            kinds.append(("slots", lambda: slot_count(case, folding, settings)))
        figures, stats, failures = [], [], []
        for kind, solve in kinds:
            begin = time.process_time()
            result = solve()
            spent = time.process_time() - begin
            if result.status == "infeasible":
                raise SolveError("no folding exists")
            figures.append(f"{kind} {result.width} {result.status}")
            if kind == "slots":
                figures += [f"row {row} {width}" for row, width in result.rows.items()]
                figures += [f"merged {merged} {width}" for merged, width in result.blocks.items()]
            stats.append(f"stats {kind} conflicts {result.conflicts} branches {result.branches} "
                         f"cpu_s {spent:.3f}")
            if result.status != "optimal":
                failures.append(f"fold_ref: {path}: {kind} not proved within {settings.conflicts} conflicts")
    except InputError as error:
        return [], [f"fold_ref: {error}"]
    except SolveError as error:
        return [], [f"fold_ref: {path}: {error}"]
    return figures + stats, failures


def read_list(path):
    """Pairs of a case and its folding or None, one per line."""
    pairs = []
    for number, fields in read_lines(path):
        if len(fields) > 2:
            raise InputError(f"{path}:{number}: a list line is CASE [FOLDING]")
        pairs.append((fields[0], fields[1] if len(fields) == 2 else None))
    if not pairs:
        raise InputError(f"{path}: no case in the list")
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fold_ref.py")
    parser.add_argument("case", nargs="?")
    parser.add_argument("--folding", metavar="FILE")
    parser.add_argument("--list", metavar="FILE",
                        help="cases, one 'CASE [FOLDING]' per line, each printed after a 'case CASE' line")
    parser.add_argument("--conflicts", type=int, default=DEFAULT_CONFLICTS)
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED)
    settings = parser.parse_args(argv)
    if settings.conflicts < 1:
        parser.error("--conflicts must be at least 1")
    if (settings.case is None) == (settings.list is None):
        parser.error("give either a case or --list")
    if settings.list and settings.folding:
        parser.error("--folding goes into the list")

    # Several cases in one process load OR-Tools once.
    if settings.list:
        try:
            pairs = read_list(settings.list)
        except InputError as error:
            print(f"fold_ref: {error}", file=sys.stderr)
            return 1
        failed = False
        for path, folding in pairs:
            lines, errors = solve_case(path, folding, settings)
            print("\n".join([f"case {path}"] + lines), flush=True)
            for line in errors:
                print(line, file=sys.stderr, flush=True)
            failed = failed or bool(errors)
        return 1 if failed else 0

    lines, errors = solve_case(settings.case, settings.folding, settings)
    if lines:
        print("\n".join(lines))
    for line in errors:
        print(line, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
