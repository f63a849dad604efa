import importlib.util
import json
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests/cases/mutants"

specification = importlib.util.spec_from_file_location("mutants", ROOT / "scripts/mutants.py")
mutants = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mutants)

SMALL = (CASES / "small.mag").read_text().splitlines()
RECT = SMALL.index("rect 155 497 185 523")
CELLS = ["kr408__m0001", "kr408__m0002"]

# Stands in for signoff: writes the report named by FAKE_REPORT (if any) and exits with FAKE_STATUS.
FAKE_SIGNOFF = """#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = --out ] && out=$2; shift; done
mkdir -p "$out"
[ -n "$FAKE_REPORT" ] && cp "$FAKE_REPORT" "$out/report.json"
exit "$FAKE_STATUS"
"""


# Stands in for kinrow: size succeeds, and retarget runs the shell text in FAKE_RETARGET.
FAKE_KINROW = """#!/bin/sh
[ "$1" = size ] && exit 0
eval "$FAKE_RETARGET"
"""

Y_PASS_STOP = "kinrow: KR-0804: an area rule or an npc join still fails after six y passes"
X_PASS_STOP = "kinrow: KR-0813: a pin still finds no track after three extra sites"


def changed_lines(before, after):
    return [(old, new) for old, new in zip(before, after) if old != new]


class Drawing(unittest.TestCase):
    def test_same_seed_same_mutants(self):
        first = mutants.draw(7, 60, SMALL)
        second = mutants.draw(7, 60, SMALL)
        self.assertEqual([(name, text) for name, _, text in first], [(name, text) for name, _, text in second])

    def test_other_seed_other_mutants(self):
        first = [text for _, _, text in mutants.draw(7, 60, SMALL)]
        second = [text for _, _, text in mutants.draw(8, 60, SMALL)]
        self.assertNotEqual(first, second)

    def test_distinct_and_changed(self):
        drawn = mutants.draw(3, 200, SMALL)
        texts = [text for _, _, text in drawn]
        self.assertEqual(len(texts), len(set(texts)))
        self.assertNotIn(mutants.apply_edits(SMALL, []), texts)
        self.assertLess(len(drawn), 200)

    def test_one_to_three_edits_in_the_body(self):
        first, end = SMALL.index("<< poly >>"), SMALL.index("<< end >>")
        rng = random.Random(11)
        counts = set()
        for _ in range(300):
            edits = mutants.draw_mutant(rng, SMALL)
            indices = [edit.index for edit in edits]
            counts.add(len(edits))
            self.assertEqual(len(indices), len(set(indices)))
            self.assertTrue(all(first <= index < end for index in indices))
        self.assertEqual(counts, {1, 2, 3})


class EditKinds(unittest.TestCase):
    def edited(self, kind, seed=1, index=RECT):
        edit = mutants.make_edit(random.Random(seed), kind, SMALL, index)
        return edit, mutants.apply_edits(SMALL, [edit]).splitlines()

    def test_delete(self):
        _, lines = self.edited("delete")
        self.assertEqual(lines, SMALL[:RECT] + SMALL[RECT + 1:])

    def test_duplicate(self):
        _, lines = self.edited("duplicate")
        self.assertEqual(lines, SMALL[:RECT + 1] + SMALL[RECT:])

    def test_garble_changes_one_number_or_one_character(self):
        for seed in range(40):
            _, lines = self.edited("garble", seed)
            [(old, new)] = changed_lines(SMALL, lines)
            self.assertEqual(len(lines), len(SMALL))
            old_words, new_words = old.split(), new.split()
            if len(old_words) == len(new_words) and all(re.fullmatch(r"-?\d+", word) for word in new_words[1:]):
                steps = [abs(int(a) - int(b)) for a, b in zip(old_words[1:], new_words[1:]) if a != b]
                if len(steps) == 1 and 1 <= steps[0] <= 10:
                    continue
            self.assertEqual(len(old), len(new), new)
            self.assertEqual(sum(a != b for a, b in zip(old, new)), 1, new)

    def test_garble_without_numbers(self):
        edit, _ = self.edited("garble", 5, SMALL.index("<< locali >>"))
        self.assertNotEqual(edit.after[0], edit.before)
        self.assertEqual(len(edit.after[0]), len(edit.before))

    def test_cut(self):
        for seed in range(20):
            edit, lines = self.edited("cut", seed)
            [(old, new)] = changed_lines(SMALL, lines)
            self.assertTrue(new and old.startswith(new) and len(new) < len(old))
            self.assertEqual(edit.describe("poly"), "cut off line %d: %s -> %s (poly)" % (RECT + 1, old, new))

    def test_describe(self):
        edit, _ = self.edited("delete")
        self.assertEqual(edit.describe(mutants.layers(SMALL)[RECT]), "deleted line 6: rect 155 497 185 523 (poly)")


class Report(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.good = json.loads((CASES / "report.json").read_text())

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = self.work / "report.json"
        path.write_text(text)
        return path

    def test_good_report(self):
        verdicts = mutants.read_report(CASES / "report.json", CELLS)
        self.assertEqual(verdicts["kr408__m0001"], {})
        self.assertEqual(verdicts["kr408__m0002"]["drc"], ["li.1", "li.5"])
        self.assertTrue(verdicts["kr408__m0002"]["lvs"][0].startswith("XMP is pfet_01v8"))

    def test_missing_report_fails(self):
        with self.assertRaisesRegex(mutants.ScoreError, "no report"):
            mutants.read_report(self.work / "report.json", CELLS)

    def test_garbled_report_fails(self):
        text = (CASES / "report.json").read_text()
        for garbled in (text[:len(text) // 2], "", "[1, 2]", '{"checks": "drc"}'):
            with self.assertRaises(mutants.ScoreError):
                mutants.read_report(self.write(garbled), CELLS)

    def test_report_without_lvs_fails(self):
        del self.good["checks"]["lvs"]
        with self.assertRaisesRegex(mutants.ScoreError, "no items for lvs"):
            mutants.read_report(self.write(json.dumps(self.good)), CELLS)

    def test_unjudged_cell_fails(self):
        with self.assertRaisesRegex(mutants.ScoreError, "does not judge kr408__m0003"):
            mutants.read_report(CASES / "report.json", CELLS + ["kr408__m0003"])

    def test_item_in_error_fails(self):
        self.good["checks"]["drc"]["items"][0]["status"] = "error"
        with self.assertRaisesRegex(mutants.ScoreError, "could not judge kr408__m0001"):
            mutants.read_report(self.write(json.dumps(self.good)), CELLS)


class Signoff(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        (self.work / "bin").mkdir()
        (self.work / "bin/signoff").write_text(FAKE_SIGNOFF)
        (self.work / "bin/signoff").chmod(0o755)
        (self.work / "out/log").mkdir(parents=True)
        self.saved = mutants.OUTPUT, os.environ.get("PATH")
        mutants.OUTPUT = self.work / "out"
        os.environ["PATH"] = "%s:%s" % (self.work / "bin", os.environ.get("PATH", ""))

    def tearDown(self):
        mutants.OUTPUT, path = self.saved
        os.environ["PATH"] = path
        self.folder.cleanup()

    def judge(self, report, status):
        os.environ["FAKE_REPORT"] = str(report) if report else ""
        os.environ["FAKE_STATUS"] = str(status)
        return mutants.judge(CELLS, 1)

    def test_failing_run_is_scored(self):
        self.assertEqual(sorted(self.judge(CASES / "report.json", 1)), CELLS)

    def test_run_without_report_fails(self):
        with self.assertRaisesRegex(mutants.ScoreError, "no report"):
            self.judge(None, 1)

    def test_run_with_garbled_report_fails(self):
        garbled = self.work / "garbled.json"
        garbled.write_text((CASES / "report.json").read_text()[:200])
        with self.assertRaisesRegex(mutants.ScoreError, "cannot read"):
            self.judge(garbled, 1)

    def test_configuration_error_fails(self):
        with self.assertRaisesRegex(mutants.ScoreError, "exit 2"):
            self.judge(CASES / "report.json", 2)


class Outcome(unittest.TestCase):
    def test_stopped_by_a_count(self):
        for message in (Y_PASS_STOP, X_PASS_STOP):
            with self.subTest(message=message):
                self.assertEqual(mutants.outcome(2, message), "count")

    def test_other_infeasible_messages(self):
        for message in ("kinrow: KR-0801: the constraints of the x pass cannot all hold",
                        "kinrow: KR-0802: pin A finds no track centre in its window",
                        "kinrow: KR-0803: the y pass merged nets A and Y (after KR-0804)"):
            with self.subTest(message=message):
                self.assertEqual(mutants.outcome(2, message), 2)

    def test_count_message_with_another_exit(self):
        self.assertEqual(mutants.outcome(1, Y_PASS_STOP), 1)
        self.assertEqual(mutants.outcome(-9, Y_PASS_STOP), "crash")
        self.assertEqual(mutants.outcome(3, X_PASS_STOP), "crash")

    def test_missing_or_garbled_message(self):
        for message in ("", "KR-0804: an area rule still fails", "kinrow: KR-08041: garbled",
                        "kinrow: KR-804: garbled", "kinrow: internal error: KR-0804", "kinrow: KR-0804"):
            with self.subTest(message=message):
                self.assertEqual(mutants.outcome(2, message), 2)


class Retarget(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.tool = self.work / "kinrow"
        self.tool.write_text(FAKE_KINROW)
        self.tool.chmod(0o755)
        for folder in ("source", "spice", "run", "gds", "mag", "log"):
            (self.work / "out" / folder).mkdir(parents=True)
        self.saved = mutants.OUTPUT
        mutants.OUTPUT = self.work / "out"

    def tearDown(self):
        mutants.OUTPUT = self.saved
        os.environ.pop("FAKE_RETARGET", None)
        self.folder.cleanup()

    def retarget(self, body):
        os.environ["FAKE_RETARGET"] = body
        status, message = mutants.retarget(str(self.tool), "m0001", "\n".join(SMALL) + "\n", "")
        return mutants.outcome(status, message), message

    def test_count_stop_among_other_output(self):
        body = 'echo "y pass: 40 constraints"; echo "%s" >&2; echo "report written"; exit 2' % Y_PASS_STOP
        self.assertEqual(self.retarget(body), ("count", Y_PASS_STOP))

    def test_other_refusal(self):
        body = 'echo "kinrow: KR-0801: the constraints of the x pass cannot all hold" >&2; exit 2'
        self.assertEqual(self.retarget(body)[0], 2)

    def test_exit_2_without_a_message(self):
        self.assertEqual(self.retarget("exit 2"), (2, ""))

    def test_killed(self):
        self.assertEqual(self.retarget('echo "%s" >&2; kill -9 $$' % Y_PASS_STOP)[0], "crash")


class Score(unittest.TestCase):
    def test_counts_and_failing_outputs(self):
        delete = mutants.make_edit(random.Random(1), "delete", SMALL, RECT)
        names = ["m%04d" % number for number in range(1, 8)]
        drawn = [(name, [delete], "") for name in names]
        results = {"m0001": (0, ""), "m0002": (0, ""), "m0003": (1, ""), "m0004": (-11, ""),
                   "m0005": (2, Y_PASS_STOP), "m0006": (2, X_PASS_STOP),
                   "m0007": (2, "kinrow: KR-0801: the constraints of the y pass cannot all hold")}
        verdicts = {"m0001": {}, "m0002": {"drc": ["li.1", "li.5", "li.1", "poly.8", "licon.5c"]}}
        lines = mutants.score_lines(7, 9, drawn, results, verdicts, mutants.layers(SMALL))
        self.assertEqual(lines[1:7], [
            "accepted (exit 0)             2", "refused, bad input (1)        1", "refused, infeasible (2)       1",
            "stopped by its count (2)      2", "crashed                       1",
            "1 of 2 accepted outputs fail drc or lvs"])
        self.assertEqual(lines[7], "m0002 fails drc (li.1, li.5, poly.8 and 1 more): "
                                   "deleted line 6: rect 155 497 185 523 (poly)")
        self.assertEqual(lines[8], "m0005 stopped by its count (KR-0804: an area rule or an npc join still fails "
                                   "after six y passes): deleted line 6: rect 155 497 185 523 (poly)")
        self.assertTrue(lines[9].startswith("m0006 stopped by its count (KR-0813: "))
        self.assertTrue(lines[10].startswith("m0004 crashed (signal 11): "))
        self.assertEqual(len(lines), 11)
        text = mutants.markdown(lines)
        self.assertIn("| refused, infeasible (2) | 1 |\n| stopped by its count (2) | 2 |\n| crashed | 1 |\n", text)
        self.assertIn("\n\n1 of 2 accepted outputs fail drc or lvs.\n\n- m0002 fails drc", text)


class Command(unittest.TestCase):
    def test_missing_kinrow_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "scripts/mutants.py"), "--seed", "7", "--count", "1",
                                 "--tool", "build/no_such_kinrow"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no kinrow binary", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
