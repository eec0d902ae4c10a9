"""The trim search and curve benches on the stand-in cells, whose threshold moves 2 mV per code."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_benches import STANDIN, run_bench  # noqa: E402

# Stand-in rising threshold at code c, above the 0.1 nA dark current: 50 mV + 2 mV (c - 16) over
# R_F A_POST = 2.5 MOhm, plus the 5 us RC lag times ln 2 on a 1 nA/us ramp. Its falling threshold
# lies the same lag below the switching point.
LAG_NA = 5 * 0.6931


def switch_na(code):
    return 20 + 0.8 * (code - 16) - 0.1


def rise_na(code):
    return switch_na(code) + LAG_NA


def run_deck(name, tmp_path, target=None, cells=STANDIN):
    def retarget(text):
        if target is None:
            return text
        text, count = re.subn(r"^let target = 25$", f"let target = {target}", text, flags=re.M)
        assert count == 1
        return text

    return run_bench(name, tmp_path, cells=cells, edit=retarget)


def test_search_known_answer(tmp_path):
    # code 18 reads 25.0 nA, and the codes either side lie 0.8 nA further out
    figures, result = run_deck("trim", tmp_path)
    assert "trim_code" in figures, result.stdout + result.stderr
    assert figures["trim_code"] == 18
    assert figures["trim_end_code"] == 0
    assert figures["trim_rise_na"] == pytest.approx(rise_na(18), abs=0.3)
    assert figures["trim_fall_na"] == pytest.approx(switch_na(18) - LAG_NA, abs=0.3)


@pytest.mark.parametrize("target, code", [(25.2, 18), (25.6, 19)])
def test_search_keeps_the_nearer_code(tmp_path, target, code):
    # code 18 reads 25.0 nA and code 19 25.8 nA, so the lower one is nearer 25.2 nA and the upper one 25.6 nA
    figures, result = run_deck("trim", tmp_path, target=target)
    assert figures.get("trim_code") == code, result.stdout + result.stderr
    assert figures["trim_rise_na"] == pytest.approx(rise_na(code), abs=0.3)


@pytest.mark.parametrize("target, code", [(10, 0), (45, 31)])
def test_search_flags_an_end_code(tmp_path, target, code):
    figures, result = run_deck("trim", tmp_path, target=target)
    assert figures.get("trim_code") == code, result.stdout + result.stderr
    assert figures["trim_end_code"] == 1


def test_threshold_below_the_final_window_is_refused(tmp_path):
    # code 0 switches at 7.1 nA, during the final ramp's approach, and its edge arrives just inside the window
    figures, result = run_deck("trim", tmp_path, target=10)
    assert "below the final window" in result.stdout


def test_search_without_a_comparator_gives_no_threshold(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(STANDIN.read_text().replace("rlag decision out 5meg", "rlag vss out 5meg"))
    figures, _ = run_deck("trim", tmp_path, cells=broken)
    assert "trim_rise_na" not in figures
    assert "trim_fall_na" not in figures


def test_curve_known_answer(tmp_path):
    figures, result = run_deck("trim_curve", tmp_path)
    assert "span_na" in figures, result.stdout + result.stderr
    for code in (0, 4, 8, 12, 16, 20, 24, 28, 31):
        assert figures[f"rise_code{code}_na"] == pytest.approx(rise_na(code), abs=0.3)
    assert figures["span_na"] == pytest.approx(0.8 * 31, abs=0.3)
