import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "kit_rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# shapes are written by a child process, so the file is drawn by the same klayout as is measured
DRAW = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in json.loads(sys.argv[2]).items():
    cell = layout.create_cell(name)
    for layer, datatype, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(sys.argv[1])
"""


def layout_python():
    # pytest's own interpreter when it has klayout, else $LAYOUT_PYTHON (which make exports)
    # or $PYTHON_EXE, so that a plain python3 -m pytest still measures instead of skipping
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        return os.environ.get("LAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")


@pytest.fixture(scope="module")
def python():
    interpreter = layout_python()
    assert interpreter, "no interpreter with klayout.db: set LAYOUT_PYTHON or PYTHON_EXE"
    probe = subprocess.run([interpreter, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{interpreter} cannot import klayout.db: {probe.stderr}"
    return interpreter


def draw(python, path, cells):
    subprocess.run([python, "-c", DRAW, str(path), json.dumps(cells)], check=True)
    return path


def run(python, path, *options):
    result = subprocess.run([python, SCRIPT, str(path), *options], capture_output=True, text=True,
                            timeout=300)
    counts = {match.group(1): int(match.group(2))
              for match in re.finditer(r"^(\S+) (\d+) violations?", result.stdout, re.MULTILINE)}
    return result, counts


def measure(python, tmp_path, shapes):
    return run(python, draw(python, tmp_path / "test.gds", {"TOP": shapes}))


def shape(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def assert_pass(result, counts):
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "kit rules PASS"
    assert counts and not any(counts.values())


def assert_fail(result, counts, name, violations=1):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"kit rules FAIL: {name}"
    assert counts[name] == violations
    assert sum(counts.values()) == violations


# LU.b

def tie(left, bottom, right, top, contact=True):
    shapes = [shape(ACTIV, left, bottom, right, top),
              shape(PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]
    if contact:
        x = (left + right) / 2
        y = (bottom + top) / 2
        shapes.append(shape(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def test_n_plus_exactly_20um_from_tie_passes(python, tmp_path):
    result, counts = measure(python, tmp_path, tie(0, 0, 2, 2) + [shape(ACTIV, 5, 0, 22, 2)])
    assert_pass(result, counts)


def test_n_plus_running_past_20um_fails_at_its_far_part(python, tmp_path):
    result, counts = measure(python, tmp_path, tie(0, 0, 2, 2) + [shape(ACTIV, 5, 0, 40, 2)])
    assert_fail(result, counts, "LU.b")
    assert "(22,0;40,2)" in result.stdout


def test_n_plus_without_tie_fails(python, tmp_path):
    result, counts = measure(python, tmp_path, [shape(ACTIV, 5, 0, 6, 2)])
    assert_fail(result, counts, "LU.b")
    assert "no substrate tie" in result.stdout


def test_tap_without_contact_is_no_tie(python, tmp_path):
    result, counts = measure(python, tmp_path, tie(0, 0, 2, 2, contact=False) + [shape(ACTIV, 5, 0, 6, 2)])
    assert_fail(result, counts, "LU.b")


def test_n_plus_in_nwell_needs_no_tie(python, tmp_path):
    result, counts = measure(python, tmp_path, [shape(ACTIV, 5, 0, 6, 2), shape(NWELL, 4, -1, 7, 3)])
    assert_pass(result, counts)


@pytest.mark.parametrize("size, violations", [(40, 0), (62, 1)])
def test_guard_ring_reaches_inwards(python, tmp_path, size, violations):
    ring = (tie(0, 0, size, 1) + tie(0, size - 1, size, size)
            + tie(0, 1, 1, size - 1) + tie(size - 1, 1, size, size - 1))
    middle = size / 2
    result, counts = measure(python, tmp_path, ring + [shape(ACTIV, middle - 1, middle - 1, middle + 1, middle + 1)])
    if violations:
        assert_fail(result, counts, "LU.b")
    else:
        assert_pass(result, counts)


# wide-metal spacing

# layer, row, threshold width, least space, run, neighbour width
WIDE = [
    (METAL1, "wide_space.Metal1", 0.3, 0.22, 1.0, 0.2),
    (METAL3, "wide_space.Metal3", 0.39, 0.24, 1.0, 0.2),
    (TOPMETAL2, "wide_space.TopMetal2", 5.0, 5.0, 50.0, 2.0),
]


def pair(layer, width, gap, neighbour, length, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return [shape(layer, 0, 0, length, width),
            shape(layer, 0, width + gap, neighbour_length, width + gap + neighbour)]


@pytest.mark.parametrize("layer, row, width, space, run, neighbour", WIDE)
def test_wide_line_at_space_passes(python, tmp_path, layer, row, width, space, run, neighbour):
    result, counts = measure(python, tmp_path, pair(layer, 2 * width, space, neighbour, 2 * run))
    assert_pass(result, counts)


@pytest.mark.parametrize("layer, row, width, space, run, neighbour", WIDE)
def test_wide_line_under_space_fails(python, tmp_path, layer, row, width, space, run, neighbour):
    result, counts = measure(python, tmp_path, pair(layer, 2 * width, space - 0.01, neighbour, 2 * run))
    assert_fail(result, counts, row)


@pytest.mark.parametrize("layer, row, width, space, run, neighbour", WIDE)
def test_line_at_threshold_width_is_not_wide(python, tmp_path, layer, row, width, space, run, neighbour):
    result, counts = measure(python, tmp_path, pair(layer, width, space - 0.01, neighbour, 2 * run))
    assert_pass(result, counts)


@pytest.mark.parametrize("layer, row, width, space, run, neighbour", WIDE)
def test_run_of_threshold_length_passes(python, tmp_path, layer, row, width, space, run, neighbour):
    result, counts = measure(python, tmp_path, pair(layer, 2 * width, space - 0.01, neighbour, 2 * run, run))
    assert_pass(result, counts)


@pytest.mark.parametrize("layer, row, width, space, run, neighbour", WIDE)
def test_run_just_over_threshold_fails(python, tmp_path, layer, row, width, space, run, neighbour):
    result, counts = measure(python, tmp_path, pair(layer, 2 * width, space - 0.01, neighbour, 2 * run, run + 0.01))
    assert_fail(result, counts, row)


@pytest.mark.parametrize("layer, row, gap, violations", [
    (METAL1, "wide_space_10um.Metal1", 0.5, 1),
    (METAL1, "wide_space_10um.Metal1", 0.6, 0),
    (METAL3, "wide_space_10um.Metal3", 0.5, 1),
    (METAL3, "wide_space_10um.Metal3", 0.6, 0),
])
def test_line_over_10um(python, tmp_path, layer, row, gap, violations):
    result, counts = measure(python, tmp_path, pair(layer, 12, gap, 1, 30))
    if violations:
        assert_fail(result, counts, row)
    else:
        assert_pass(result, counts)


def test_notch_of_one_polygon_fails(python, tmp_path):
    arms = [shape(METAL3, 0, 0, 3.2, 1), shape(METAL3, 0, 1, 1, 6), shape(METAL3, 1.2, 1, 3.2, 6)]
    result, counts = measure(python, tmp_path, arms)
    assert_fail(result, counts, "wide_space.Metal3")


def test_two_wide_lines_give_one_violation(python, tmp_path):
    result, counts = measure(python, tmp_path, pair(METAL1, 1, 0.2, 1, 20))
    assert_fail(result, counts, "wide_space.Metal1")


# inputs that must never pass

def test_missing_file_fails(python, tmp_path):
    result, _ = run(python, tmp_path / "missing.gds")
    assert result.returncode != 0
    assert "PASS" not in result.stdout
    assert "no such file" in result.stderr


def test_garbage_file_fails(python, tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" + bytes(range(256)) * 8)
    result, _ = run(python, path)
    assert result.returncode != 0
    assert "PASS" not in result.stdout
    assert "not a readable layout" in result.stderr


def test_empty_layout_fails(python, tmp_path):
    result, _ = run(python, draw(python, tmp_path / "empty.gds", {"TOP": []}))
    assert result.returncode != 0
    assert "PASS" not in result.stdout


def test_layout_without_cells_fails(python, tmp_path):
    result, _ = run(python, draw(python, tmp_path / "bare.gds", {}))
    assert result.returncode != 0
    assert "PASS" not in result.stdout


def test_top_cell_is_chosen_by_name(python, tmp_path):
    cells = {"GOOD": pair(METAL1, 1, 0.22, 0.2, 20), "BAD": pair(METAL1, 1, 0.2, 0.2, 20)}
    path = draw(python, tmp_path / "two.gds", cells)
    result, _ = run(python, path)
    assert result.returncode == 2
    assert "--top" in result.stderr
    assert_pass(*run(python, path, "--top", "GOOD"))
    assert_fail(*run(python, path, "--top", "BAD"), "wide_space.Metal1")
    result, _ = run(python, path, "--top", "MISSING")
    assert result.returncode == 2
