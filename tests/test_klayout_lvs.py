import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(CASES))
import klayout_lvs  # noqa: E402
import lvs_reports as reports  # noqa: E402

SCRIPT = ROOT / "layout" / "klayout_lvs.py"


def write(folder, report, log):
    report_path, log_path = folder / "cell.lvsdb", folder / "cell.log"
    report_path.write_text(report)
    log_path.write_text(log)
    return report_path, log_path


# report reader

@pytest.mark.parametrize("report, log, count", [
    (reports.matched(), reports.MATCH_LOG, 0),
    (reports.swapped_drain_and_gate(), reports.MISMATCH_LOG, 4),
    (reports.swapped_with_net_log(), reports.MISMATCH_LOG, 4),
    (reports.unlabelled_port(), reports.MISMATCH_LOG, 1),
    (reports.long_keys(), reports.MISMATCH_LOG, 5),
    (reports.without_schematic(), reports.MISMATCH_LOG, 1),
])
def test_report_known_counts(tmp_path, report, log, count):
    assert klayout_lvs.read_report(*write(tmp_path, report, log)) == count


def test_missing_report_fails(tmp_path):
    _, log = write(tmp_path, reports.matched(), reports.MATCH_LOG)
    with pytest.raises(klayout_lvs.LvsError, match="missing"):
        klayout_lvs.read_report(tmp_path / "absent.lvsdb", log)


def test_missing_log_fails(tmp_path):
    report, _ = write(tmp_path, reports.matched(), reports.MATCH_LOG)
    with pytest.raises(klayout_lvs.LvsError, match="missing"):
        klayout_lvs.read_report(report, tmp_path / "absent.log")


@pytest.mark.parametrize("keep", [0.3, 0.6, 0.95])
def test_truncated_report_fails(tmp_path, keep):
    whole = reports.swapped_drain_and_gate()
    report, log = write(tmp_path, whole[:int(len(whole) * keep)], reports.MISMATCH_LOG)
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.read_report(report, log)


def test_garbled_report_fails(tmp_path):
    noise = random.Random(5)
    garble = "".join(chr(noise.randrange(32, 127)) for _ in range(2000))
    for text in (garble, "#%lvsdb-klayout\n" + garble, reports.HEADER):
        report, log = write(tmp_path, text, reports.MISMATCH_LOG)
        with pytest.raises(klayout_lvs.LvsError):
            klayout_lvs.read_report(report, log)


def test_log_without_a_verdict_fails(tmp_path):
    report, log = write(tmp_path, reports.matched(), reports.CRASHED_LOG)
    with pytest.raises(klayout_lvs.LvsError, match="no comparison result"):
        klayout_lvs.read_report(report, log)


@pytest.mark.parametrize("report, log", [
    (reports.matched(), reports.MISMATCH_LOG),
    (reports.swapped_drain_and_gate(), reports.MATCH_LOG),
])
def test_log_and_report_must_agree(tmp_path, report, log):
    with pytest.raises(klayout_lvs.LvsError):
        klayout_lvs.read_report(*write(tmp_path, report, log))


# netlist for the deck

def test_netlist_is_flattened_for_the_deck():
    text = klayout_lvs.deck_netlist(CASES / "lvs_cell.sp")
    cards = [line.split()[0] for line in text.splitlines() if not line.startswith("*")]
    assert cards == [".subckt", "Rr", ".ends", ".subckt", "Mmn", "xload", "Cc", ".ends", ".end"]
    assert "cw_out" not in text


@pytest.mark.parametrize("line, message", [
    (".param size=2u", "cannot be handed"),
    ("xq a b nokit_device w=1u", "neither a kit device"),
    ("vsupply vdd 0 1.2", "no layout counterpart"),
    (".include absent.sp", "absent.sp"),
])
def test_netlist_refuses_what_the_deck_cannot_take(tmp_path, line, message):
    path = tmp_path / "cell.sp"
    path.write_text(f"* cell\n.subckt cell a b\n{line}\n.ends cell\n")
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.deck_netlist(path)


# the script around the deck

def run(*arguments, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env={**os.environ, **environment})


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", CASES / "lvs_cell.sp", "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_netlist_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    result = run(gds, tmp_path / "absent.sp", "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_missing_kit_fails(tmp_path):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    result = run(gds, CASES / "lvs_cell.sp", "--run-dir", tmp_path / "run", PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_deck_counts_the_swapped_nmos(tmp_path):
    # One deck run of a few seconds on the PCell layout, with drain and gate swapped in the netlist.
    gds = tmp_path / "lvs_cell.gds"
    drawn = subprocess.run([sys.executable, str(CASES / "lvs_layout.py"), str(gds)], capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    result = run(gds, CASES / "lvs_cell_wrong.sp", "--run-dir", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert re.search(r"^lvs_mismatches = 4$", result.stdout, re.MULTILINE), result.stdout


def fake_kit(root, body):
    """A stand-in for the kit's run_lvs.py under a made-up PDK_ROOT."""
    deck = root / "nokit" / klayout_lvs.KIT_LVS
    deck.parent.mkdir(parents=True)
    deck.write_text("import sys\nfrom pathlib import Path\n"
                    "folder = Path(next(a for a in sys.argv if a.startswith('--run_dir=')).split('=', 1)[1])\n" + body)
    return str(root / "nokit")


@pytest.mark.parametrize("body, message", [
    ("sys.exit(3)\n", "exited with 3"),
    ("print('starting')\n", "missing"),
    ("(folder / 'cell.lvsdb').write_text(" + repr(reports.swapped_drain_and_gate()) + ")\n"
     "(folder / 'cell.log').write_text(" + repr(reports.MISMATCH_LOG) + ")\n"
     "print('ERROR: RuntimeError: in Netlist::write')\n", "deck failed"),
])
def test_failed_deck_run_fails(tmp_path, body, message):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    result = run(gds, CASES / "lvs_cell.sp", "--run-dir", tmp_path / "run", PDK_ROOT=fake_kit(tmp_path, body))
    assert result.returncode != 0
    assert message in result.stderr
    assert "lvs_mismatches" not in result.stdout
