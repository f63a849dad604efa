#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import random
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = Path("cells/kr272/kr272__inv_1")
OUTPUT = Path("build/mutants")
SOURCE_TEMPLATE = "templates/kr272.toml"
TARGET_TEMPLATE = "templates/kr408.toml"
CHECKS = ("drc", "lvs")
EDIT_KINDS = ("delete", "duplicate", "garble", "cut")
PAST_TENSE = {"delete": "deleted", "duplicate": "duplicated", "garble": "garbled", "cut": "cut off"}
# The y pass's six rounds and the x pass's three extra sites, each ending in exit 2.
COUNT_STOPS = ("KR-0804", "KR-0813")

CONFIG = """kind = "cells"
kit = "sky130"
name = "mutants"

[library]
cells = [{cells}]
layout = "{output}/gds/{{cell}}.gds"
schematic = "{output}/spice/{{cell}}.spice"
lef = ["{output}/lef/{{cell}}.lef", "views/kr408/lef/kr408_site.lef"]
tap = "kr408__tap_1"

[[cell]]
name = "kr408__tap_1"
layout = "build/kr408/gds/kr408__tap_1.gds"
schematic = "cells/kr408/kr408__tap_1.spice"
lef = ["build/views/kr408/lef/kr408__tap_1.lef", "views/kr408/lef/kr408_site.lef"]
"""


class ScoreError(Exception):
    pass


class Edit:
    def __init__(self, kind, index, before, after):
        self.kind = kind
        self.index = index  # zero-based line of the unchanged file
        self.before = before
        self.after = after  # lines that take the place of the line

    def describe(self, layer):
        text = "%s line %d: %s" % (PAST_TENSE[self.kind], self.index + 1, self.before)
        if self.kind in ("garble", "cut"):
            text += " -> " + (self.after[0] if self.after[0] else "(empty)")
        return text + " (%s)" % layer


# DRAWING
def body_lines(lines):
    """Indices of the lines between the header and << end >>, with a weight for each."""
    start = next((i for i, line in enumerate(lines) if line.startswith("<< ")), None)
    end = next((i for i, line in enumerate(lines) if line.strip() == "<< end >>"), None)
    if start is None or end is None or end <= start:
        raise ValueError("no body between the header and << end >>")
    indices = list(range(start, end))
    weights = [3 if re.match(r"(rect|flabel|rlabel|port) ", lines[i]) else 1 for i in indices]
    return indices, weights


def layers(lines):
    current = "header"
    names = []
    for line in lines:
        section = re.fullmatch(r"<< (\S+) >>", line.strip())
        if section:
            current = section.group(1)
            names.append("section header")
        else:
            names.append(current)
    return names


def garble(rng, text):
    numbers = list(re.finditer(r"-?\d+", text))
    if numbers and rng.random() < 0.75:
        number = rng.choice(numbers)
        value = int(number.group()) + rng.choice((-1, 1)) * rng.randint(1, 10)
        return text[:number.start()] + str(value) + text[number.end():]
    if not text:
        return rng.choice(string.ascii_letters)
    position = rng.randrange(len(text))
    replacement = rng.choice([c for c in string.ascii_letters + string.digits + string.punctuation + " "
                              if c != text[position]])
    return text[:position] + replacement + text[position + 1:]


def cut(rng, text):
    return text[:rng.randint(1, len(text) - 1)] if len(text) > 1 else ""


def make_edit(rng, kind, lines, index):
    line = lines[index]
    if kind == "delete":
        after = []
    elif kind == "duplicate":
        after = [line, line]
    elif kind == "garble":
        after = [garble(rng, line)]
    else:
        after = [cut(rng, line)]
    return Edit(kind, index, line, after)


def draw_mutant(rng, lines):
    indices, weights = body_lines(lines)
    count = rng.randint(1, min(3, len(indices)))
    chosen = []
    while len(chosen) < count:
        index = rng.choices(indices, weights)[0]
        if index not in chosen:
            chosen.append(index)
    return [make_edit(rng, rng.choice(EDIT_KINDS), lines, index) for index in sorted(chosen)]


def apply_edits(lines, edits):
    replaced = {edit.index: edit.after for edit in edits}
    result = []
    for index, line in enumerate(lines):
        result.extend(replaced.get(index, [line]))
    return "".join(line + "\n" for line in result)


def draw(seed, count, lines):
    """Draws count mutants and keeps the first of each distinct text, named by its try."""
    rng = random.Random(seed)
    unchanged = apply_edits(lines, [])
    width = max(4, len(str(count)))
    mutants = {}
    for attempt in range(1, count + 1):
        edits = draw_mutant(rng, lines)
        text = apply_edits(lines, edits)
        if text != unchanged and text not in mutants:
            mutants[text] = ("m%0*d" % (width, attempt), edits)
    return [(name, edits, text) for text, (name, edits) in mutants.items()]


# RETARGET
def run(command, log):
    with open(ROOT / log, "w") as handle:
        return subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode


def log_lines(log):
    return [line for line in Path(ROOT / log).read_text(errors="replace").splitlines() if line.strip()]


def last_message(log):
    lines = log_lines(log)
    return lines[-1] if lines else ""


def kinrow_message(log):
    """The message that stopped kinrow, or the log's last line when it printed none."""
    stops = [line for line in log_lines(log) if line.startswith("kinrow: ")]
    return stops[-1] if stops else last_message(log)


def retarget(tool, name, text, schematic):
    source_cell = "kr272__" + name
    cell = "kr408__" + name
    (ROOT / OUTPUT / "source" / (source_cell + ".mag")).write_text(text)
    (ROOT / OUTPUT / "source" / (source_cell + ".spice")).write_text(
        re.sub(r"\bkr272__inv_1\b", source_cell, schematic))

    # The unchanged schematic under the mutant's own name, so every mutant is its own cell.
    size_log = OUTPUT / "log" / (cell + ".size.log")
    status = run([tool, "size", "--source", str(OUTPUT / "source" / (source_cell + ".spice")), "--cell", cell,
                  "--from", SOURCE_TEMPLATE, "--to", TARGET_TEMPLATE,
                  "-o", str(OUTPUT / "spice" / (cell + ".spice"))], size_log)
    if status != 0:
        raise ScoreError("kinrow size failed on the unchanged schematic for %s: %s" % (cell, last_message(size_log)))

    retarget_log = OUTPUT / "log" / (cell + ".retarget.log")
    status = run([tool, "retarget", "--source", str(OUTPUT / "source" / (source_cell + ".mag")), "--cell", cell,
                  "--from", SOURCE_TEMPLATE, "--to", TARGET_TEMPLATE,
                  "--schematic", str(OUTPUT / "spice" / (cell + ".spice")), "-o", str(OUTPUT / "run")],
                 retarget_log)
    message = kinrow_message(retarget_log)
    if status == 0:
        for suffix, folder in ((".gds", "gds"), (".mag", "mag")):
            written = ROOT / OUTPUT / "run" / (cell + suffix)
            if not written.is_file():
                return "exit 0 without " + written.name, message
            shutil.copy(written, ROOT / OUTPUT / folder)
    return status, message


def outcome(status, message):
    stop = re.match(r"kinrow: (KR-\d{4}): ", message)
    if status == 2 and stop and stop.group(1) in COUNT_STOPS:
        return "count"
    if status in (0, 1, 2):
        return status
    return "crash"


# SIGNOFF
# Magic's lef write crash (see lef.sh) hit 20 of 204 runs here while three ran at once, twice running
# on two cells, so lef.sh is given three goes.
def write_lef(cell):
    for _ in range(3):
        status = run(["scripts/lef.sh", str(OUTPUT / "mag"), cell, str(OUTPUT / "lef")],
                     OUTPUT / "log" / (cell + ".lef.sh.log"))
        if status == 0:
            break
    return status


def read_report(path, cells):
    """Returns, for every cell and check, the rules that failed, or the text of a failing whole-cell item."""
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ScoreError("signoff wrote no report (%s)" % path)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ScoreError("cannot read %s: %s" % (path, error))

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ScoreError("%s has no checks" % path)
    verdicts = {cell: {} for cell in cells}
    for check in CHECKS:
        items = checks.get(check, {}).get("items") if isinstance(checks.get(check), dict) else None
        if not isinstance(items, list):
            raise ScoreError("%s has no items for %s" % (path, check))
        judged = set()
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str):
                raise ScoreError("%s has an unreadable %s item: %r" % (path, check, item))
            cell = item["name"].split("/")[0]
            if cell not in verdicts:
                continue
            if item.get("status") not in ("pass", "fail"):
                raise ScoreError("signoff could not judge %s in %s: %s" % (item["name"], check, item.get("text")))
            judged.add(cell)
            if item["status"] == "fail":
                rule = item["name"][len(cell) + 1:]
                verdicts[cell].setdefault(check, []).append(rule or str(item.get("text", ""))[:100])
        missing = sorted(set(cells) - judged)
        if missing:
            raise ScoreError("%s does not judge %s in %s" % (path, ", ".join(missing), check))
    return verdicts


def listed(names, limit=3):
    unique = list(dict.fromkeys(names))
    return ", ".join(unique[:limit]) + (" and %d more" % (len(unique) - limit) if len(unique) > limit else "")


def judge(cells, jobs):
    config = ROOT / OUTPUT / "mutants.toml"
    config.write_text(CONFIG.format(cells=", ".join('"%s"' % cell for cell in cells), output=OUTPUT.as_posix()))
    report = ROOT / OUTPUT / "signoff" / "report.json"
    report.unlink(missing_ok=True)
    try:
        status = run(["signoff", "run", str(OUTPUT / "mutants.toml"), "--only", ",".join(CHECKS),
                      "-j", str(jobs), "--out", str(OUTPUT / "signoff")], OUTPUT / "log" / "signoff.log")
    except OSError as error:
        raise ScoreError("cannot start signoff: %s" % error)
    if status not in (0, 1):
        raise ScoreError("signoff ended with exit %s: %s" % (status, last_message(OUTPUT / "log" / "signoff.log")))
    return read_report(report, cells)


# SCORE
def score_lines(seed, count, mutants, results, verdicts, layer_names):
    tally = {key: [] for key in (0, 1, 2, "count", "crash")}
    for name, edits, _ in mutants:
        tally[outcome(*results[name])].append(name)
    edits_of = {name: edits for name, edits, _ in mutants}

    def edits_text(name):
        return "; ".join(edit.describe(layer_names[edit.index]) for edit in edits_of[name])

    failing = [name for name in tally[0] if verdicts[name]]
    lines = [
        "mutants of %s.mag, seed %d: %d tries, %d distinct" % (SOURCE, seed, count, len(mutants)),
        "accepted (exit 0)          %4d" % len(tally[0]),
        "refused, bad input (1)     %4d" % len(tally[1]),
        "refused, infeasible (2)    %4d" % len(tally[2]),
        "stopped by its count (2)   %4d" % len(tally["count"]),
        "crashed                    %4d" % len(tally["crash"]),
        "%d of %d accepted outputs fail drc or lvs" % (len(failing), len(tally[0])),
    ]
    for name in failing:
        failed = ["%s (%s)" % (check, listed(verdicts[name][check])) for check in CHECKS if check in verdicts[name]]
        lines.append("%s fails %s: %s" % (name, " and ".join(failed), edits_text(name)))
    for name in tally["count"]:
        lines.append("%s stopped by its count (%s): %s" % (name, results[name][1][len("kinrow: "):], edits_text(name)))
    for name in tally["crash"]:
        status, message = results[name]
        if isinstance(status, int):
            status = "signal %d" % -status if status < 0 else "exit %d" % status
        lines.append("%s crashed (%s%s): %s" % (name, status, ", " + message if message else "", edits_text(name)))
    return lines


def sentence(line):
    return line[:1].upper() + line[1:] + "."


def markdown(lines):
    counts = [line.rsplit(None, 1) for line in lines[1:6]]
    text = ["# Mutant score", "", sentence(lines[0]), "", "| outcome | mutants |", "| --- | --- |"]
    text += ["| %s | %s |" % (label.strip(), number) for label, number in counts]
    text += ["", sentence(lines[6])]
    if lines[7:]:
        text += [""] + ["- " + line for line in lines[7:]]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="score kinrow on random edits of the inverter's source")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--tool", default="build/tool/kinrow")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    tool = (ROOT / arguments.tool).resolve()
    if not tool.is_file():
        print("mutants: no kinrow binary at %s" % arguments.tool, file=sys.stderr)
        return 1

    try:
        lines = (ROOT / SOURCE).with_suffix(".mag").read_text().splitlines()
        schematic = (ROOT / SOURCE).with_suffix(".spice").read_text()
        mutants = draw(arguments.seed, arguments.count, lines)

        shutil.rmtree(ROOT / OUTPUT, ignore_errors=True)
        for folder in ("source", "spice", "run", "gds", "mag", "lef", "log"):
            (ROOT / OUTPUT / folder).mkdir(parents=True)

        # RETARGET EVERY MUTANT
        results = {name: retarget(str(tool), name, text, schematic) for name, _, text in mutants}
        accepted = ["kr408__" + name for name, _, _ in mutants if results[name][0] == 0]

        # LEF AND SIGNOFF
        verdicts = {}
        if accepted:
            with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
                lef_status = dict(zip(accepted, pool.map(write_lef, accepted)))
            missing = [cell for cell in accepted if lef_status[cell] != 0]
            if missing:
                raise ScoreError("Magic wrote no LEF for %s (see %s/log)" % (", ".join(missing), OUTPUT))
            verdicts = judge(accepted, arguments.jobs)
        verdicts = {cell[len("kr408__"):]: verdict for cell, verdict in verdicts.items()}
    except ScoreError as error:
        print("mutants: no score: %s" % error, file=sys.stderr)
        return 1

    score = score_lines(arguments.seed, arguments.count, mutants, results, verdicts, layers(lines))
    print("\n".join(score))
    (ROOT / OUTPUT / "score.md").write_text(markdown(score))
    return 0


if __name__ == "__main__":
    sys.exit(main())
