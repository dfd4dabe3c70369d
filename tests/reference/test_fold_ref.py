import argparse
import contextlib
import functools
import importlib.util
import io
import itertools
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
FOLD_REF = os.path.join(HERE, "fold_ref.py")
GENERATE = os.path.join(HERE, "generate.py")
HAND = os.path.normpath(os.path.join(HERE, "..", "cases", "fold", "reference"))
GENERATED = os.path.normpath(os.path.join(HERE, "..", "cases", "fold", "generated"))
DOUBLE = os.path.normpath(os.path.join(HERE, "..", "cases", "fold", "double"))


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("fold_ref", FOLD_REF)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def fold_ref(case, *options):
    return subprocess.run([sys.executable, FOLD_REF, os.path.join(HAND, case), *options],
                          capture_output=True, text=True, check=False)


def double(path, *options):
    return subprocess.run([sys.executable, FOLD_REF, os.path.join(DOUBLE, path), *options],
                          capture_output=True, text=True, check=False)


def figures(stdout):
    """Figure lines as {name: value}, with 'row ROW' and 'merged ROW' as the names of widths."""
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields[0] in ("row", "merged"):
            found[f"{fields[0]} {fields[1]}"] = int(fields[2])
        elif fields[0] != "stats":
            assert fields[2] == "optimal", line
            found[fields[0]] = int(fields[1])
    return found


# INPUT ERRORS

@pytest.mark.parametrize("case, message", [
    ("garbled.case", "garbled.case:7: gate '{g2' is not a plain name"),
    ("nothere.case", "nothere.case: cannot read"),
    ("unmeetable.case", "unmeetable.case:8: no legs of 3 to 4 tracks meet [5, 5] of transistor n2"),
    ("leading_zero.case", "leading_zero.case:6: least width of n1 must be a positive whole number"),
    ("hex.case", "hex.case:6: least width of n1 must be a positive whole number in decimal, not '0x8'"),
    ("twice.case", "twice.case:7: transistor n1 given twice"),
    ("no_gap.case", "no_gap.case: no gap diff line"),
    ("empty.case", "empty.case: no rows line"),
    ("comments.case", "comments.case: no rows line"),
])
def test_bad_case(case, message):
    run = fold_ref(case)
    assert run.returncode != 0
    assert run.stdout == ""
    assert f"fold_ref: {os.path.join(HAND, message)}" in run.stderr


@pytest.mark.parametrize("case, folding, message", [
    ("r17.case", "garbled.fold", "garbled.fold:2: '2*3' is not COUNTxSIZE"),
    ("r17.case", "missing.fold", "missing.fold: no fold line for transistor t2"),
    ("r17.case", "sum.fold", "sum.fold:2: legs of t2 sum to 7, outside [6, 6]"),
    ("r17.case", "nothere.fold", "nothere.fold: cannot read"),
    ("budget_past.case", "over_budget.fold", "over_budget.fold: greatest leg sizes of the rows sum to 9"),
])
def test_bad_folding(case, folding, message):
    run = fold_ref(case, "--folding", os.path.join(HAND, folding))
    assert run.returncode != 0
    assert run.stdout == ""
    assert f"fold_ref: {os.path.join(HAND, message)}" in run.stderr


# WORKED CASES

@pytest.mark.parametrize("case, area, without_ecc", [
    ("ecc_pairs.case", 9, 8),  # b-VSS 6, c-Z 9, c-Z 9: two Eulerian strips of 3
    ("p_wider.case", 3, 3),  # p 3 slots over n 2, p listed last
    ("n_wider.case", 5, 5),  # n 5 slots over p 1, n listed first
    ("budget_inside.case", 1, 1),  # one leg of 4 and one of 5 within 9
    ("budget_past.case", 2, 2),  # budget 8 splits a-VSS 4 into 2 + 2
    ("flexible.case", 4, 4),  # b-c [5, 8] taken at 8, four legs of 4 in one strip
    ("r17.case", 7, 7),  # b-c as 4 + 2
])
def test_worked_case(case, area, without_ecc):
    run = fold_ref(case)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"area": area, "area_without_ecc": without_ecc}
    kinds = [line.split()[1] for line in run.stdout.splitlines() if line.startswith("stats ")]
    assert kinds == ["area", "area_without_ecc"]


@pytest.mark.parametrize("folding, slots", [
    ("r17_split.fold", 8),  # b-c as 3 + 3 leaves two pieces in G(n, 4)
    ("r17_best.fold", 7),
])
def test_folding_slots(folding, slots):
    run = fold_ref("r17.case", "--folding", os.path.join(HAND, folding))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"area": 7, "area_without_ecc": 7, "slots": slots, "row n": slots}


def test_conflict_limit_is_no_proof():
    # R17 needs more than one conflict to prove 7, so the area stays unproved.
    run = fold_ref("r17.case", "--conflicts", "1")
    assert run.returncode == 1
    assert "area 8 limit" in run.stdout.splitlines()
    assert f"fold_ref: {os.path.join(HAND, 'r17.case')}: area not proved within 1 conflicts" in run.stderr


# GENERATED CASES

def test_generator_reproduces_committed_cases(tmp_path):
    subprocess.run([sys.executable, GENERATE, str(tmp_path)], check=True)
    written = sorted(os.listdir(tmp_path))
    assert written == [f"gen{k:02d}.case" for k in range(1, 31)]
    assert written == sorted(name for name in os.listdir(GENERATED) if name.endswith(".case"))
    for name in written:
        with open(tmp_path / name, "rb") as fresh, open(os.path.join(GENERATED, name), "rb") as committed:
            assert fresh.read() == committed.read(), name


# BRUTE FORCE

def narrowest_row(case, transistors, least, greatest):
    """Least width over every leg sequence, by search over widths placed so far."""

    @functools.lru_cache(maxsize=None)
    def rest(placed, last):
        if all(t.width_min <= w <= t.width_max for t, w in zip(transistors, placed)):
            return 0
        best = None
        for index, t in enumerate(transistors):
            for size in range(least, min(greatest, t.width_max - placed[index]) + 1):
                after = placed[:index] + (placed[index] + size,) + placed[index + 1:]
                for left, right in {(t.source, t.drain), (t.drain, t.source)}:
                    step = 1
                    if last and last[0] != size:
                        step += case.gap_diff
                    elif last and last[1] != left:
                        step += case.gap_same
                    tail = rest(after, (size, right))
                    if tail is not None and (best is None or step + tail < best):
                        best = step + tail
        return best

    return rest((0,) * len(transistors), None)


SMALL = [os.path.join(HAND, name) for name in ("ecc_pairs.case", "p_wider.case", "n_wider.case",
                                               "budget_inside.case", "budget_past.case", "flexible.case",
                                               "r17.case")]
SMALL += [os.path.join(GENERATED, f"gen0{k}.case") for k in (1, 2, 3)]


@pytest.mark.parametrize("path", SMALL, ids=os.path.basename)
def test_brute_force_agrees(module, path):
    parsed = module.read_case(path)
    rows = [row for row in parsed.rows if parsed.row_transistors(row)]
    widths = {}
    for row in rows:
        least, greatest = parsed.sizes[row]
        for cap in range(least, greatest + 1):
            widths[row, cap] = narrowest_row(parsed, parsed.row_transistors(row), least, cap)
    area = min(max(widths[row, cap] for row, cap in zip(rows, caps))
               for caps in itertools.product(*(range(parsed.sizes[r][0], parsed.sizes[r][1] + 1) for r in rows))
               if (parsed.budget is None or sum(caps) <= parsed.budget)
               and all(widths[row, cap] is not None for row, cap in zip(rows, caps)))

    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert module.main([path]) == 0
    assert figures(output.getvalue())["area"] == area


# DOUBLE HEIGHT

@pytest.mark.parametrize("case, area, without_ecc", [
    ("merge_pays.case", 5, 5),  # 3 merged legs of 12 between two empty slots
    ("merge_loses.case", 2, 2),  # 2 own legs of 6 each, m left empty
    ("merge_edge.case", 6, 6),  # m 4 slots in one strip, both p rows 4 + 2
])
def test_double_case(case, area, without_ecc):
    run = double(case)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"area": area, "area_without_ecc": without_ecc}


def test_merge_pays_only_with_m(tmp_path):
    with open(os.path.join(DOUBLE, "merge_pays.case"), encoding="utf-8") as stream:
        text = stream.read()
    assert " pb,pt,m " in text
    path = tmp_path / "no_merge.case"
    path.write_text(text.replace(" pb,pt,m ", " pb,pt "))
    run = subprocess.run([sys.executable, FOLD_REF, str(path)], capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["area"] == 6


@pytest.mark.parametrize("case, text, rows", [
    # 2 merged legs of 12 beside 2 own legs of 3 in each p row: 1 + 2 + 1 + 2
    ("merge_pays.case", "fold P1 m:2x12 pb:2x3 pt:2x3\nfold N1 4x6\nfold N2 4x6\n",
     {"row nb": 4, "row pb": 6, "row pt": 6, "row nt": 4, "merged m": 2}),
    ("merge_pays.case", "fold P1 m:3x12\nfold N1 nb:4x6\nfold N2 4x6\n",
     {"row nb": 4, "row pb": 5, "row pt": 5, "row nt": 4, "merged m": 3}),
    ("merge_edge.case", "fold P1 2x10\nfold P2 2x10\nfold N1 2x4\nfold N2 2x4\n",
     {"row nb": 2, "row pb": 6, "row pt": 6, "row nt": 2, "merged m": 4}),
], ids=["beside_own", "merged_only", "edge"])
def test_double_folding_slots(tmp_path, case, text, rows):
    folding = tmp_path / "legs.fold"
    folding.write_text(text)
    run = double(case, "--folding", str(folding))
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["slots"] == max(rows.values())
    assert {key: value for key, value in found.items() if key.split()[0] in ("row", "merged")} == rows


@pytest.mark.parametrize("case, message", [
    ("merge_unknown_row.case", "merge_unknown_row.case:7: unknown row 'px'"),
    ("merge_n_rows.case", "merge_n_rows.case:7: only p rows merge, and row nb is not named p"),
    ("unknown_list_row.case", "unknown_list_row.case:11: unknown row 'pq'"),
])
def test_bad_double_case(case, message):
    run = double(case)
    assert run.returncode != 0
    assert run.stdout == ""
    assert f"fold_ref: {os.path.join(DOUBLE, message)}" in run.stderr


@pytest.mark.parametrize("text, message", [
    ("fold P1 3x12\nfold N1 4x6\nfold N2 4x6\n", "legs.fold:1: transistor P1 spans rows"),
    ("fold P1 nb:3x12\nfold N1 4x6\nfold N2 4x6\n", "legs.fold:1: transistor P1 has no legs in row nb"),
    ("fold P1 pb:6x6\nfold N1 4x6\nfold N2 4x6\n",
     "legs.fold: greatest leg sizes of rows nb pb sum to 12, above the budget 9"),
    ("fold P1 m:2x18\nfold N1 4x6\nfold N2 4x6\n",
     "legs.fold: no row maxima that hold the legs of the folding meet the budgets"),
], ids=["no_row", "not_its_row", "named_budget", "merged_budget"])
def test_bad_double_folding(tmp_path, text, message):
    folding = tmp_path / "legs.fold"
    folding.write_text(text)
    run = double("merge_pays.case", "--folding", str(folding))
    assert run.returncode != 0
    assert f"fold_ref: {tmp_path / message}" in run.stderr


def test_too_many_splits_fail(tmp_path):
    path = tmp_path / "wide.case"
    path.write_text("rows pb pt\nsize pb 2 6\nsize pt 2 6\nmerge m pb pt 6\ngap same 1\ngap diff 1\n"
                    "wire off\nt P1 pb,pt,m VDD a x 400 400\n")
    run = subprocess.run([sys.executable, FOLD_REF, str(path)], capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert "P1 splits over its rows in more than 5000 ways" in run.stderr


TINY = """rows nb pb pt
size nb 1 2
size pb 1 2
size pt 1 2
merge m pb pt 1
gap same 1
gap diff 1
budget 3 pb pt
wire off
t P1 pb,m VDD g1 c 3 3
t P2 pb,m VDD g2 b 4 5
t N1 nb b g3 VDD 6 7
t P3 pb,pt,m c g4 b 6 6
"""


def foldings_of(parsed, transistor):
    """Every leg vector of a transistor, as (row, size, legs) with legs above 0."""
    places = [(row, s) for row in transistor.rows
              for s in range(parsed.sizes[row][0], parsed.sizes[row][1] + 1)]
    found = []

    def extend(index, total, chosen):
        if index == len(places):
            if total >= transistor.width_min:
                found.append(tuple(chosen))
            return
        row, s = places[index]
        for legs in range((transistor.width_max - total) // s + 1):
            extend(index + 1, total + legs * s, chosen + [(row, s, legs)] if legs else chosen)

    extend(0, 0, [])
    return found


def strips_width(parsed, legs):
    """Slots of (size, source, drain) legs by Theorem 3, each size a group."""
    by_size = {}
    for s, source, drain in legs:
        by_size.setdefault(s, []).append((source, drain))
    width = parsed.gap_diff * (len(by_size) - 1) if by_size else 0
    for edges in by_size.values():
        parent, degree = {}, {}

        def root(net):
            while parent.setdefault(net, net) != net:
                net = parent[net]
            return net

        for source, drain in edges:
            degree[source] = degree.get(source, 0) + 1
            degree[drain] = degree.get(drain, 0) + 1
            parent[root(source)] = root(drain)
        odd = [net for net in degree if degree[net] % 2]
        eulerian = {root(net) for net in degree} - {root(net) for net in odd}
        width += len(edges) + parsed.gap_same * max(0, len(odd) // 2 + len(eulerian) - 1)
    return width


def maxima_fit(parsed, largest):
    """Some row maxima hold the largest legs of every row and merged row within the budgets."""
    ranges = []
    for row in parsed.rows:
        least, greatest = parsed.sizes[row]
        feeds = any(row in (m.first, m.second) and merged in largest for merged, m in parsed.merges.items())
        ranges.append(range(max(largest.get(row, 0), least), greatest + 1) if feeds
                      else (largest.get(row, 0),))
    for vector in itertools.product(*ranges):
        maxima = dict(zip(parsed.rows, vector))
        if any(maxima[m.first] + maxima[m.second] < largest[merged] - m.zone
               for merged, m in parsed.merges.items() if merged in largest):
            continue
        if all(sum(maxima[row] for row in rows) <= limit for limit, rows in parsed.budgets):
            return True
    return False


def test_brute_force_agrees_on_double_height(module, tmp_path):
    path = tmp_path / "tiny.case"
    path.write_text(TINY)
    parsed = module.read_case(str(path))
    best = None
    for choice in itertools.product(*(foldings_of(parsed, t) for t in parsed.transistors)):
        legs, largest = {}, {}
        for t, chosen in zip(parsed.transistors, choice):
            for row, s, count in chosen:
                legs.setdefault(row, []).extend([(s, t.source, t.drain)] * count)
                largest[row] = max(largest.get(row, 0), s)
        if not maxima_fit(parsed, largest):
            continue
        widths = {row: strips_width(parsed, legs.get(row, [])) for row in parsed.rows}
        for merged, m in parsed.merges.items():
            block = strips_width(parsed, legs.get(merged, []))
            if block:
                for row in (m.first, m.second):
                    own = widths[row]
                    widths[row] = 1 + block + parsed.gap_diff + own if own else block + 2
        if best is None or max(widths.values()) < best:
            best = max(widths.values())

    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        assert module.main([str(path)]) == 0
    assert figures(output.getvalue())["area"] == best == 6


@pytest.mark.parametrize("path", SMALL, ids=os.path.basename)
def test_split_search_agrees_on_single_height(module, path):
    parsed = module.read_case(path)
    module.load_solver()
    settings = argparse.Namespace(conflicts=module.DEFAULT_CONFLICTS, seed=module.DEFAULT_SEED)
    exact = module.fold_exact(parsed, settings)
    split = module.fold_double(parsed, settings)
    assert (split.width, split.status) == (exact.width, exact.status) == (split.width, "optimal")


# CASE LISTS

def test_list_runs_each_case(tmp_path):
    listing = tmp_path / "cases.txt"
    listing.write_text(f"{os.path.join(HAND, 'r17.case')} {os.path.join(HAND, 'r17_split.fold')}\n"
                       f"{os.path.join(HAND, 'ecc_pairs.case')}\n")
    run = subprocess.run([sys.executable, FOLD_REF, "--list", str(listing)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    blocks = run.stdout.split("case ")[1:]
    assert [block.splitlines()[0] for block in blocks] == [
        os.path.join(HAND, "r17.case"), os.path.join(HAND, "ecc_pairs.case")]
    assert figures("\n".join(blocks[0].splitlines()[1:])) == {
        "area": 7, "area_without_ecc": 7, "slots": 8, "row n": 8}
    assert figures("\n".join(blocks[1].splitlines()[1:])) == {"area": 9, "area_without_ecc": 8}


def test_list_fails_on_a_bad_case(tmp_path):
    listing = tmp_path / "cases.txt"
    listing.write_text(f"{os.path.join(HAND, 'ecc_pairs.case')}\n{os.path.join(HAND, 'hex.case')}\n")
    run = subprocess.run([sys.executable, FOLD_REF, "--list", str(listing)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert "area 9 optimal" in run.stdout
    assert "hex.case:6:" in run.stderr


@pytest.mark.parametrize("text, message", [
    ("a.case b.fold c\n", "cases.txt:1: a list line is CASE [FOLDING]"),
    ("# nothing\n", "cases.txt: no case in the list"),
])
def test_bad_list(tmp_path, text, message):
    listing = tmp_path / "cases.txt"
    listing.write_text(text)
    run = subprocess.run([sys.executable, FOLD_REF, "--list", str(listing)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 1
    assert message in run.stderr
