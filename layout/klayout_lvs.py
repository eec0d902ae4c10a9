#!/usr/bin/env python3
"""Run the SG13G2 KLayout LVS deck on a GDS against one of the project's SPICE cells."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import cell_ports

KIT_LVS = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")

# subcircuit models of the kit that the deck reads as devices
DEVICE_PREFIX = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "sg13_hv_nmos": "M",
    "sg13_hv_pmos": "M",
    "rhigh": "R",
    "rsil": "R",
    "rppd": "R",
    "cap_cmim": "C",
}

MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"

# short and long keys of the lvsdb cross-reference
XREF_KEYS = {"Z", "xref"}
CIRCUIT_KEYS = {"X", "circuit"}
ENTRY_KEYS = {"N", "net", "P", "pin", "D", "device", "X", "circuit"}
LOG_KEYS = {"L", "log"}
LOG_ENTRY_KEYS = {"M", "entry"}
ERROR_LEVELS = {"E", "error"}
STATUS = {
    "1": "match", "match": "match",
    "W": "warning", "warning": "warning",
    "0": "mismatch", "mismatch": "mismatch",
    "X": "nomatch", "nomatch": "nomatch",
    "S": "skipped", "skipped": "skipped",
}
GOOD = {"match", "warning"}


class LvsError(Exception):
    pass


# netlist for the deck

def logical_lines(path, seen):
    """Lines of a SPICE file with its includes inlined and continuations joined."""
    path = path.resolve()
    if path in seen:
        raise LvsError(f"{path}: included twice")
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LvsError(f"{path}: {error.strerror}") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LvsError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1])
            continue
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise LvsError(f"{path}:{number}: unreadable .include")
            lines += logical_lines(path.parent / words[1].strip("'\""), seen)
            continue
        lines.append((line.strip(), f"{path.name}:{number}"))
    return lines


def deck_netlist(path):
    """The cell's netlist as the deck reads it: one file, kit devices as M, R and C elements.

    Ideal capacitors are wiring estimates with no drawn device, so they are
    left out rather than reported as unmatched devices.
    """
    lines = logical_lines(Path(path), set())
    defined = {line.split()[1].lower() for line, _ in lines if line.lower().startswith(".subckt ")}
    if not defined:
        raise LvsError(f"{path}: no .subckt")

    cards = []
    for line, where in lines:
        words = line.split()
        first = words[0].lower()
        if first in (".subckt", ".ends", ".global"):
            cards.append(line)
        elif first == ".end":
            continue
        elif first.startswith("."):
            raise LvsError(f"{where}: {words[0]} cannot be handed to the LVS deck")
        elif first[0] == "x":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            if model in DEVICE_PREFIX:
                cards.append(DEVICE_PREFIX[model] + " ".join([words[0][1:]] + words[1:]))
            elif model in defined:
                cards.append(line)
            else:
                raise LvsError(f"{where}: {words[0]} calls {model}, which is neither a kit device nor defined")
        elif first[0] == "c" and not any(word.lower() in DEVICE_PREFIX for word in words[3:]):
            continue
        elif first[0] in "mrcdql":
            cards.append(line)
        else:
            raise LvsError(f"{where}: {words[0]} has no layout counterpart")
    return "* " + Path(path).name + " for the SG13G2 LVS deck\n" + "\n".join(cards) + "\n.end\n"


# report

TOKEN = re.compile(r"""(?P<space>[\s,]+)|(?P<comment>\#[^\n]*)|(?P<bracket>[()])"""
                   r"""|(?P<quoted>'(?:[^'\\]|\\.)*'|"(?:[^"\\]|\\.)*")|(?P<word>(?:[^\s,()'"\#\\]|\\.)+)""", re.S)
ESCAPE = re.compile(r"\\(.)", re.S)


def tokens(text):
    """Words, quoted strings and brackets of an lvsdb file."""
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LvsError(f"unreadable text at offset {position}")
        position = match.end()
        kind = match.lastgroup
        if kind == "bracket":
            yield match.group()
        elif kind == "quoted":
            yield ESCAPE.sub(r"\1", match.group()[1:-1])
        elif kind == "word":
            yield ESCAPE.sub(r"\1", match.group())


def parse_tree(text):
    """Nested (key, children) nodes; a bare word is a string and a bare bracket has key None."""
    stack = [(None, [])]
    pending = None
    for token in tokens(text):
        if token == "(":
            node = (pending, [])
            pending = None
            stack[-1][1].append(node)
            stack.append(node)
            continue
        if pending is not None:
            stack[-1][1].append(pending)
            pending = None
        if token == ")":
            if len(stack) == 1:
                raise LvsError("unbalanced ')'")
            stack.pop()
        else:
            pending = token
    if pending is not None:
        stack[-1][1].append(pending)
    if len(stack) != 1:
        raise LvsError("report ends inside a section")
    return stack[0][1]


def status_of(children):
    for child in children[2:]:
        if isinstance(child, str):
            return STATUS.get(child)
    return None


def error_entries(node):
    count = 0
    for child in node[1]:
        if isinstance(child, tuple) and child[0] in LOG_ENTRY_KEYS:
            level = child[1][0] if child[1] else None
            count += level in ERROR_LEVELS
    return count


def count_mismatches(text):
    """Mismatched nets, devices, pins and subcircuits in an lvsdb cross-reference.

    A circuit's error log entries count only where none of its items mismatch,
    because the comparer's log repeats its net mismatches. They then hold what
    the deck's port check found (a port without its label).
    """
    if not text.startswith("#%lvsdb-klayout"):
        raise LvsError("not a KLayout LVS database")
    tree = parse_tree(text)
    sections = [node for node in tree if isinstance(node, tuple) and node[0] in XREF_KEYS]
    if len(sections) != 1:
        raise LvsError(f"{len(sections)} cross-reference sections, expected one")
    circuits = [node for node in sections[0][1] if isinstance(node, tuple) and node[0] in CIRCUIT_KEYS]
    if not circuits:
        raise LvsError("cross-reference lists no circuit")

    total = 0
    for _, children in circuits:
        if len(children) < 2:
            raise LvsError("circuit pair without two names")
        items = errors = 0
        for part in children:
            if not isinstance(part, tuple):
                continue
            if part[0] in LOG_KEYS:
                errors += error_entries(part)
            elif part[0] in XREF_KEYS:
                for entry in part[1]:
                    if isinstance(entry, tuple) and entry[0] in ENTRY_KEYS:
                        items += status_of(entry[1]) not in GOOD
        count = items or errors
        if count == 0 and status_of(children) not in GOOD:
            count = 1
        total += count
    return total


def read_verdict(text):
    if MATCH in text:
        return True
    if NO_MATCH in text:
        return False
    raise LvsError("the deck's log states no comparison result")


def read_report(report, log):
    """Mismatch count from the lvsdb, checked against the verdict in the deck's log."""
    for path in (report, log):
        if not Path(path).is_file():
            raise LvsError(f"{path}: missing")
    count = count_mismatches(Path(report).read_text(errors="replace"))
    matched = read_verdict(Path(log).read_text(errors="replace"))
    if matched and count:
        raise LvsError(f"the log reports a match and {report} lists {count} mismatches")
    if not matched and not count:
        raise LvsError(f"the log reports a mismatch that {report} does not show")
    return count


# run

def kit_python():
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise LvsError("no Python with the klayout module (set PYTHON_EXE)")
    return python


def run_deck(gds, netlist, folder, top=None):
    gds, netlist, folder = Path(gds).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise LvsError(f"{gds}: no such file")
    if not netlist.is_file():
        raise LvsError(f"{netlist}: no such file")
    if not os.environ.get("PDK_ROOT"):
        raise LvsError("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / KIT_LVS
    if not deck.is_file():
        raise LvsError(f"{deck}: no such file")
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{netlist.stem}_lvs.cir"
    schematic.write_text(deck_netlist(netlist))

    # The deck names its outputs after the GDS up to the first dot, so clear
    # those first to avoid reading an older run's report.
    base = gds.name.split(".")[0]
    report, log = folder / f"{base}.lvsdb", folder / f"{base}.log"
    for stale in (report, log):
        stale.unlink(missing_ok=True)

    # KLayout's SPICE writer fails on net names made of nc_ and a non-number
    # (nc_pa), so the extracted netlist gets numbered nets. The report keeps the names.
    command = [kit_python(), str(deck), f"--layout={gds}", f"--netlist={schematic}", f"--run_dir={folder}",
               "--no_net_names"]
    if top:
        command.append(f"--topcell={top}")
    output = folder / "run_lvs.out"
    with output.open("w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    lines = output.read_text(errors="replace").splitlines()
    if done.returncode != 0:
        raise LvsError(f"the LVS deck exited with {done.returncode}:\n" + "\n".join(lines[-5:]))

    # KLayout can fail while writing its outputs and still exit with 0.
    crashes = [line for line in lines if line.startswith("ERROR:")]
    if crashes:
        raise LvsError("the LVS deck failed:\n" + "\n".join(crashes[:3]))
    return report, log


def main(argv):
    parser = argparse.ArgumentParser(description="Run the SG13G2 KLayout LVS deck and count mismatches.")
    parser.add_argument("gds", help="layout GDS")
    parser.add_argument("netlist", help="SPICE file with the cell's .subckt")
    parser.add_argument("--top", help="top cell (default: the GDS's single top cell)")
    parser.add_argument("--run-dir", help="run folder (default: $SIGNOFF_DIR, else a new temporary folder)")
    cell_ports.add_option(parser)
    options = parser.parse_args(argv)
    try:
        cell_ports.check_option(options)
    except cell_ports.PortError as error:
        sys.exit(f"{Path(__file__).stem}: {error}")

    folder = options.run_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="klayout_lvs_")
    try:
        report, log = run_deck(options.gds, options.netlist, folder, options.top)
        count = read_report(report, log)
    except LvsError as error:
        sys.exit(f"klayout_lvs: {error}")
    print(f"LVS report {report}")
    print(f"lvs_mismatches = {count}")


if __name__ == "__main__":
    main(sys.argv[1:])
