import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "scripts/block_report.py"
CASES = ROOT / "tests/cases/block"
REPORT = (CASES / "report.txt").read_text()
DEF = (CASES / "placed.def").read_text()
LEFS = {path.name: path.read_text() for path in sorted((CASES / "lef").glob("*.lef"))}
SECTIONS = ("placement", "wirelength", "floorplan", "timing tt_025C_1v80", "checks tt_025C_1v80",
            "timing ss_100C_1v60", "checks ss_100C_1v60", "time")


def section_span(report, name):
    lines = report.splitlines(keepends=True)
    start = lines.index(f"== {name}\n")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("== ")), len(lines))
    return lines, start, end


def edit(report, name, old, new):
    """The report with the first `old` inside section `name` replaced by `new`."""
    lines, start, end = section_span(report, name)
    body = "".join(lines[start:end])
    if old not in body:
        raise AssertionError(f"'{old}' is not in section {name}")
    return "".join(lines[:start]) + body.replace(old, new, 1) + "".join(lines[end:])


def insert_after_header(report, name, line):
    lines, start, _ = section_span(report, name)
    lines.insert(start + 1, line + "\n")
    return "".join(lines), start + 2


def remove_section(report, name):
    lines, start, end = section_span(report, name)
    return "".join(lines[:start] + lines[end:])


def figures(stdout):
    return dict(line.split(" = ", 1) for line in stdout.splitlines())


class BlockReport(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_report(self, report=REPORT, def_text=DEF, lefs=None, markdown=False, commit="abc1234",
                   def_path=None, lef_paths=None):
        (self.work / "report.txt").write_text(report)
        (self.work / "placed.def").write_text(def_text)
        folder = self.work / "lef"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir()
        for name, text in (LEFS if lefs is None else lefs).items():
            (folder / name).write_text(text)
        if lef_paths is None:
            lef_paths = sorted(folder.glob("*.lef"))
        command = [sys.executable, str(SCRIPT), "--report", str(self.work / "report.txt"),
                   "--def", str(def_path or self.work / "placed.def"), "--lef", *map(str, lef_paths)]
        if markdown:
            command += ["--markdown", str(self.work / "block.md")]
            if commit is not None:
                command += ["--commit", commit]
        return subprocess.run(command, capture_output=True, text=True)

    def assertPasses(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)

    def assertFails(self, result, *fragments):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        for fragment in fragments:
            self.assertIn(fragment, result.stderr)

    # SAMPLE
    def test_sample(self):
        result = self.run_report(markdown=True)
        self.assertPasses(result)
        values = figures(result.stdout)
        expected = {"die_area_um2": "945.907", "core_area_um2": "525.504", "cell_area_um2": "103.224",
                    "cells": "17", "design_area_um2": "103", "utilisation_percent": "20",
                    "wirelength_um": "108.22", "wirelength_met1_um": "43.20", "wirelength_met2_percent": "60",
                    "tt_025C_1v80_startpoint": "CK", "tt_025C_1v80_endpoint": "req_out",
                    "tt_025C_1v80_arrival_ns": "5.226", "tt_025C_1v80_slack_ns": "3.774",
                    "ss_100C_1v60_arrival_ns": "5.333", "ss_100C_1v60_slack_ns": "3.667",
                    "tt_025C_1v80_loops": "16", "ss_100C_1v60_loops": "16",
                    "flow_wall_s": "2.0", "flow_cpu_s": "2.7"}
        for name, value in expected.items():
            self.assertEqual(values[name], value, name)
        text = (self.work / "block.md").read_text()
        self.assertTrue(text.startswith("## Routed block\n"))
        self.assertIn("`make test` at commit abc1234 (its step `make block`)", text)
        self.assertIn("| ss_100C_1v60 | CK | req_out | 5.333 | 3.667 | 16 (4 distinct) |", text)
        self.assertIn("| routed on met1 | 43.20 um (39%) |", text)

    def test_markdown_needs_a_commit(self):
        for commit in (None, "unknown"):
            self.assertFails(self.run_report(markdown=True, commit=commit), "--commit")
            self.assertFalse((self.work / "block.md").exists())

    # SECTIONS
    def test_missing_section(self):
        for name in SECTIONS:
            self.assertFails(self.run_report(remove_section(REPORT, name)), f"section '{name}' is missing")

    def test_section_given_twice(self):
        report = REPORT + "== placement\nDesign area 103 um^2 20% utilization.\n"
        number = len(REPORT.splitlines()) + 1
        self.assertFails(self.run_report(report),
                         f":{number}: section 'placement' is given twice (first at line 1)")

    def test_empty_report(self):
        for text in ("", "\n\n"):
            self.assertFails(self.run_report(text), "the report is empty")

    def test_empty_section(self):
        report = REPORT.replace("== time\nflow 2.0 s wall, 2.7 s CPU\n", "== time\n")
        self.assertFails(self.run_report(report), "section 'time': the section is empty")

    def test_unknown_section(self):
        self.assertFails(self.run_report(REPORT + "== drc\n0 violations\n"), "unknown section header '== drc'")

    def test_unrecognised_line_in_each_section(self):
        strays = {"placement": "Core area 525 um^2",
                  "wirelength": "Total wire length = 108 um",
                  "floorplan": "rows 5",
                  "timing tt_025C_1v80": "   0.100    5.326   clock latency",
                  "checks tt_025C_1v80": "Warning: There is 1 unclocked register/latch pin.",
                  "timing ss_100C_1v60": "No paths found.",
                  "checks ss_100C_1v60": "  stage4/CK",
                  "time": "sta 0.4 s wall"}
        for name, stray in strays.items():
            report, number = insert_after_header(REPORT, name, stray)
            self.assertFails(self.run_report(report), f":{number}: section '{name}': unrecognised line")

    def test_missing_number(self):
        cases = [("placement", "Design area 103 um^2", "Design area um^2"),
                 ("wirelength", "43.20um", "um"),
                 ("floorplan", "core 3.680 4.080 29.440 24.480", "core 3.680 4.080 29.440"),
                 ("timing ss_100C_1v60", "worst slack max 3.667", "worst slack max"),
                 ("timing tt_025C_1v80", "            9.000   data required time\n---",
                  "                    data required time\n---"),
                 ("checks tt_025C_1v80", "There are 2 unconstrained", "There are unconstrained"),
                 ("time", "flow 2.0 s", "flow s")]
        for name, old, new in cases:
            self.assertFails(self.run_report(edit(REPORT, name, old, new)), f"section '{name}'")

    # DEF AND LEF
    def test_missing_def(self):
        self.assertFails(self.run_report(def_path=self.work / "none.def"), "cannot read the DEF")

    def test_missing_lef(self):
        paths = [CASES / "lef" / name for name in LEFS] + [self.work / "kr408__nand2_1.lef"]
        self.assertFails(self.run_report(lef_paths=paths), "cannot read the LEF")

    def test_unknown_master(self):
        def_text = DEF.replace("stage4 kr408__cgce2_1", "stage4 kr408__nand2_1")
        self.assertFails(self.run_report(def_text=def_text), "stage4 is a kr408__nand2_1")
        lefs = {name: text for name, text in LEFS.items() if name != "kr408__buf_2.lef"}
        self.assertFails(self.run_report(lefs=lefs), "is a kr408__buf_2, which no LEF file given defines")

    def test_component_count(self):
        def_text = DEF.replace("COMPONENTS 17 ;", "COMPONENTS 18 ;")
        self.assertFails(self.run_report(def_text=def_text), "COMPONENTS 18 but 17 are listed")

    def test_die_disagrees_with_def(self):
        report = edit(REPORT, "floorplan", "die 0.000 0.000 33.120", "die 0.000 0.000 33.130")
        self.assertFails(self.run_report(report), "the DEF's DIEAREA")

    # AREA SUM
    def with_inverter_width(self, width):
        lefs = dict(LEFS)
        lefs["kr408__inv_4.lef"] = lefs["kr408__inv_4.lef"].replace("SIZE 2.760 BY", f"SIZE {width} BY")
        self.assertNotEqual(lefs["kr408__inv_4.lef"], LEFS["kr408__inv_4.lef"])
        return self.run_report(lefs=lefs)

    def test_design_area_bounds(self):
        # The cells sum to 103.224 um2; inv_4 is placed once, so each 0.005 um of its width is 0.0204 um2.
        self.assertPasses(self.with_inverter_width("2.825"))  # 103.489 um2
        self.assertFails(self.with_inverter_width("2.830"), "more than 0.5 um2")  # 103.510 um2
        self.assertPasses(self.with_inverter_width("2.585"))  # 102.510 um2
        self.assertFails(self.with_inverter_width("2.580"), "more than 0.5 um2")  # 102.490 um2
        for design in ("102", "104"):
            report = edit(REPORT, "placement", "Design area 103", f"Design area {design}")
            self.assertFails(self.run_report(report), "section 'placement'", f"design area {design} um2")

    def test_core_area_bounds(self):
        # At 20% the core may hold 103.224 um2 in 503.532 to 529.354 um2; its height is 20.4 um.
        for right, passes in (("29.620", True), ("29.630", False), ("28.370", True), ("28.360", False)):
            report = edit(REPORT, "floorplan", "core 3.680 4.080 29.440", f"core 3.680 4.080 {right}")
            result = self.run_report(report)
            if passes:
                self.assertPasses(result)
            else:
                self.assertFails(result, "the core area", "[503.532, 529.354]")
        for percent in ("19", "21"):
            report = edit(REPORT, "placement", "20% utilization", f"{percent}% utilization")
            self.assertFails(self.run_report(report), "the core area 525.504 um2")

    # WIRELENGTH
    def test_wirelength_layers(self):
        report = edit(REPORT, "wirelength", "met1       43.20um", "met1       53.20um")
        self.assertFails(self.run_report(report), "section 'wirelength'", "does not truncate to the printed 39%")
        # met1 reaches 40% of the sum at 43.347 um.
        report = edit(REPORT, "wirelength", "met1       43.20um", "met1       43.34um")
        self.assertPasses(self.run_report(report))
        report = edit(REPORT, "wirelength", "met1       43.20um", "met1       43.36um")
        self.assertFails(self.run_report(report), "does not truncate")
        report = edit(REPORT, "wirelength", "met2       65.02um    60%", "met2       65.02um    61%")
        self.assertFails(self.run_report(report), "met2")

    def test_wirelength_table(self):
        report = edit(REPORT, "wirelength", "met1       43.20um    39%\n", "met2       43.20um    39%\n")
        self.assertFails(self.run_report(report), "layer met2 is listed twice")
        report = edit(REPORT, "wirelength", "60%\n--------------------------------\n", "60%\n")
        self.assertFails(self.run_report(report), "no closing rule")

    # CHECKS
    def test_extra_unconstrained_endpoint(self):
        report = edit(REPORT, "checks ss_100C_1v60", "There are 2 unconstrained endpoints.\n  VGND\n  VPWR\n",
                      "There are 3 unconstrained endpoints.\n  VGND\n  VPWR\n  req_out\n")
        self.assertFails(self.run_report(report), "section 'checks ss_100C_1v60'",
                         "req_out is an unconstrained endpoint")

    def test_port_without_delay(self):
        report = edit(REPORT, "checks tt_025C_1v80", "There are 2 input ports missing set_input_delay.\n  VGND\n",
                      "There are 3 input ports missing set_input_delay.\n  VGND\n  ack_in\n")
        self.assertFails(self.run_report(report), "input port ack_in has no set_input_delay")
        report = edit(REPORT, "checks tt_025C_1v80", "There are 2 output ports", "There are 3 output ports")
        self.assertFails(self.run_report(report), "the warning counts 3 but lists 2")

    def test_no_clock_warning(self):
        report = edit(REPORT, "checks tt_025C_1v80", "Warning: There are 16",
                      "Warning: There is 1 unclocked register/latch pin.\n  stage4/CK\nWarning: There are 16")
        self.assertFails(self.run_report(report), "unrecognised line 'Warning: There is 1 unclocked")

    def test_loop_cut_at_an_a_pin(self):
        loop = ("  stage0/Y\n  stage1/A\n  stage1/Y\n  ack_inv0/A\n  ack_inv0/Y\n  stage0/B\n"
                "  | loop cut point\n  stage0/Y\n")
        rotated = ("  stage1/Y\n  ack_inv0/A\n  ack_inv0/Y\n  stage0/B\n  stage0/Y\n  stage1/A\n"
                   "  | loop cut point\n  stage1/Y\n")
        report = edit(REPORT, "checks ss_100C_1v60", loop, rotated)
        self.assertFails(self.run_report(report), "the loop is cut at stage1/A, not at a stage's B pin")

    def test_loops(self):
        report = edit(REPORT, "checks tt_025C_1v80", "There are 16 combinational", "There are 17 combinational")
        self.assertFails(self.run_report(report), "the warning counts 17 loops but lists 16")
        report = edit(REPORT, "checks tt_025C_1v80", "  | loop cut point\n  stage0/Y\n",
                      "  | loop cut point\n  stage1/Y\n")
        self.assertFails(self.run_report(report), "the loop ends at stage1/Y, not at its first pin stage0/Y")
        lines, start, end = section_span(REPORT, "checks tt_025C_1v80")
        kept = [line for line in lines[start:end] if line.startswith("== ") or " unconstrained " in line
                or line in ("  VGND\n", "  VPWR\n") or "missing" in line]
        report = "".join(lines[:start] + kept + lines[end:])
        self.assertFails(self.run_report(report), "no combinational loop is reported")

    # TIMING
    def with_slack(self, corner, slack, worst=None):
        report = edit(REPORT, f"timing {corner}", "3.774   slack (MET)", f"{slack}   slack (MET)")
        return edit(report, f"timing {corner}", "worst slack max 3.774", f"worst slack max {worst or slack}")

    def test_slack_against_required_minus_arrival(self):
        # 9.000 - 5.226 = 3.774, and each figure is rounded to 0.001.
        self.assertPasses(self.run_report(self.with_slack("tt_025C_1v80", "3.775")))
        self.assertPasses(self.run_report(self.with_slack("tt_025C_1v80", "3.773")))
        for slack in ("3.776", "3.772"):
            self.assertFails(self.run_report(self.with_slack("tt_025C_1v80", slack)),
                             "section 'timing tt_025C_1v80'", f"slack {slack} is not the required time")

    def test_worst_slack_line(self):
        report = self.with_slack("tt_025C_1v80", "3.774", worst="3.775")
        self.assertFails(self.run_report(report), "worst slack max 3.775 differs from the path's slack 3.774")

    def test_second_path(self):
        report = edit(REPORT, "timing ss_100C_1v60", "worst slack max",
                      "Startpoint: req_in (input port)\nworst slack max")
        self.assertFails(self.run_report(report), "a second 'Startpoint: req_in")

    def test_summary_arrival(self):
        report = edit(REPORT, "timing ss_100C_1v60", "-5.333   data arrival time", "-5.332   data arrival time")
        self.assertFails(self.run_report(report), "the summary's arrival -5.332")


if __name__ == "__main__":
    unittest.main()
