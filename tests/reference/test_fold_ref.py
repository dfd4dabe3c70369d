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


@pytest.fixture(scope="module")
def module():
    spec = importlib.util.spec_from_file_location("fold_ref", FOLD_REF)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


def fold_ref(case, *options):
    return subprocess.run([sys.executable, FOLD_REF, os.path.join(HAND, case), *options],
                          capture_output=True, text=True, check=False)


def figures(stdout):
    """Figure lines as {name: value}, with 'row ROW' as the name of a row's width."""
    found = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields[0] == "row":
            found[f"row {fields[1]}"] = int(fields[2])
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
