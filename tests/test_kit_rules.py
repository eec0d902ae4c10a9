import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts as cases  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    assert set(found) == {"lub_worst_um", "wide_space_violations", "wide_space_worst_um"}, result.stdout
    return found


def measure(tmp_path, cells, name="case"):
    return figures(run(cases.write(tmp_path / f"{name}.gds", cells)))


# LU.b

def test_lub_tie_at_19_um_passes(tmp_path):
    worst = measure(tmp_path, cases.tie_at_distance(19))["lub_worst_um"]
    assert worst == pytest.approx(19.0, abs=0.01)
    assert worst <= 20


def test_lub_tie_at_21_um_fails(tmp_path):
    worst = measure(tmp_path, cases.tie_at_distance(21))["lub_worst_um"]
    assert worst == pytest.approx(21.0, abs=0.01)
    assert worst > 20


def test_lub_distance_is_euclidean(tmp_path):
    cells, distance = cases.tie_on_diagonal(15, 16)
    assert measure(tmp_path, cells)["lub_worst_um"] == pytest.approx(distance, abs=0.01)


def test_lub_counts_the_far_end_of_a_long_strip(tmp_path):
    # The strip's near end is within 20 um of the tie, and its far end is 31 um away.
    assert measure(tmp_path, cases.long_strip_with_tie_at_one_end())["lub_worst_um"] == pytest.approx(31.0, abs=0.01)


def test_lub_reads_through_the_hierarchy(tmp_path):
    assert measure(tmp_path, cases.tie_in_subcell(21))["lub_worst_um"] == pytest.approx(21.0, abs=0.01)


def test_lub_ignores_nplus_inside_nwell(tmp_path):
    assert measure(tmp_path, cases.nwell_tap_without_tie())["lub_worst_um"] == 0


def test_lub_without_any_tie_fails(tmp_path):
    result = run(cases.write(tmp_path / "untied.gds", cases.nplus_without_tie()))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr
    assert "lub_worst_um" not in result.stdout


# wide-line spacing

@pytest.mark.parametrize("layer, wide, space, run_um, narrow, shortfall", [
    (cases.METAL1, 0.5, 0.23, 5, 0.3, None),
    (cases.METAL1, 0.5, 0.21, 5, 0.3, 0.01),
    (cases.METAL2, 0.5, 0.25, 5, 0.3, None),
    (cases.METAL2, 0.5, 0.23, 5, 0.3, 0.01),
    (cases.METAL1, 11, 0.61, 12, 0.3, None),
    (cases.METAL1, 11, 0.59, 12, 0.3, 0.01),
    (cases.METAL3, 11, 0.61, 12, 0.3, None),
    (cases.METAL3, 11, 0.59, 12, 0.3, 0.01),
    (cases.TOPMETAL2, 6, 5.1, 60, 2, None),
    (cases.TOPMETAL2, 6, 4.9, 60, 2, 0.1),
])
def test_wide_space_known_answers(tmp_path, layer, wide, space, run_um, narrow, shortfall):
    found = measure(tmp_path, cases.wide_pair(layer, wide, space, run=run_um, narrow=narrow))
    if shortfall is None:
        assert found["wide_space_violations"] == 0
        assert found["wide_space_worst_um"] == 0
    else:
        assert found["wide_space_violations"] == 1
        assert found["wide_space_worst_um"] == pytest.approx(shortfall, abs=1e-3)


def test_two_wide_lines_facing_each_other(tmp_path):
    found = measure(tmp_path, {"top": cases.parallel_pair(cases.METAL1, 0.5, 0.5, 0.21, 5)})
    assert found["wide_space_violations"] == 1
    assert found["wide_space_worst_um"] == pytest.approx(0.01, abs=1e-3)


@pytest.mark.parametrize("layer, width, space", [(cases.METAL1, 0.2, 0.19), (cases.METAL2, 0.3, 0.22)])
def test_narrow_lines_are_not_counted(tmp_path, layer, width, space):
    found = measure(tmp_path, cases.wide_pair(layer, width, space, narrow=width))
    assert found["wide_space_violations"] == 0


@pytest.mark.parametrize("run_um, count", [(1.0, 0), (1.1, 1)])
def test_run_must_exceed_one_um(tmp_path, run_um, count):
    found = measure(tmp_path, cases.wide_pair(cases.METAL1, 0.5, 0.21, run=run_um))
    assert found["wide_space_violations"] == count


@pytest.mark.parametrize("metal1_first", [True, False])
def test_worst_of_two_violations(tmp_path, metal1_first):
    result = run(cases.write(tmp_path / "two.gds", cases.two_violations(metal1_first)))
    found = figures(result)
    assert found["wide_space_violations"] == 2
    assert found["wide_space_worst_um"] == pytest.approx(0.04, abs=1e-3)
    assert "on Metal2 (10/0)" in result.stdout


# files it cannot measure

def refused(result):
    assert result.returncode != 0
    assert result.stderr.strip()
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    return result.stderr


def test_missing_gds_fails(tmp_path):
    assert "no such file" in refused(run(tmp_path / "absent.gds"))


def test_random_bytes_fail(tmp_path):
    noise = random.Random(11)
    path = tmp_path / "noise.gds"
    path.write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    refused(run(path))


def test_random_bytes_after_a_header_fail(tmp_path):
    noise = random.Random(12)
    path = tmp_path / "noise.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + bytes(noise.randrange(256) for _ in range(4096)))
    refused(run(path))


@pytest.mark.parametrize("keep", [0.5, 0.9, -4])
def test_truncated_gds_fails(tmp_path, keep):
    whole = cases.gds_bytes(cases.two_violations(True))
    size = len(whole) + keep if keep < 0 else int(len(whole) * keep)
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:size])
    refused(run(path))


def test_gds_without_cells_fails(tmp_path):
    assert "no top cell" in refused(run(cases.write(tmp_path / "empty.gds", {})))


def test_several_top_cells_need_a_name(tmp_path):
    pair = cases.tie_at_distance(19)["top"]
    cells = {"left": pair, "right": pair}
    path = cases.write(tmp_path / "two_tops.gds", cells)
    assert "several top cells" in refused(run(path))
    figures(run(path, "left"))


def test_unknown_top_cell_fails(tmp_path):
    path = cases.write(tmp_path / "tie.gds", cases.tie_at_distance(19))
    assert "no cell named" in refused(run(path, "nocell"))
