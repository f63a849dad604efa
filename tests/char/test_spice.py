import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "char"))

from spice import SpiceError, ngspice_failure, read_measures, run_ngspice, subckt_ports  # noqa: E402

NETLIST = """* extracted
.subckt kr408__inv_1 A VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.41 l=0.15
.ends kr408__inv_1
.subckt kr408__ce2_1 A B VGND VNB VPB VPWR Y w=1
.ends kr408__ce2_1
"""


class Ports(unittest.TestCase):
    def test_continued_ports(self):
        self.assertEqual(subckt_ports(NETLIST, "kr408__inv_1", "test"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])

    def test_parameters_left_out(self):
        self.assertEqual(subckt_ports(NETLIST, "kr408__ce2_1", "test"), ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"])

    def test_missing_cell(self):
        with self.assertRaisesRegex(SpiceError, "no .subckt kr408__inv_4 in test"):
            subckt_ports(NETLIST, "kr408__inv_4", "test")

    def test_name_is_whole(self):
        with self.assertRaisesRegex(SpiceError, "no .subckt kr408__inv"):
            subckt_ports(NETLIST, "kr408__inv", "test")


class Measures(unittest.TestCase):
    def test_values_read(self):
        log = "inv_1_rise  =  4.364e-11 targ=  2.04e-09 trig=  2.0e-09\nother = 3\n"
        self.assertEqual(read_measures(log, ["inv_1_rise"]), {"inv_1_rise": 4.364e-11})

    def test_name_case_folded(self):
        self.assertEqual(read_measures("LEAK0 = 2e-9\n", ["leak0"]), {"leak0": 2e-9})

    def test_first_line_kept_in_either_order(self):
        self.assertEqual(read_measures("d = 1\nd = 2\n", ["d"]), {"d": 1.0})
        self.assertEqual(read_measures("d = 2\nd = 1\n", ["d"]), {"d": 2.0})

    def test_missing_measure(self):
        with self.assertRaisesRegex(SpiceError, "no value for inv_1_fall"):
            read_measures("inv_1_rise = 4e-11\n", ["inv_1_rise", "inv_1_fall"])

    def test_empty_log(self):
        with self.assertRaisesRegex(SpiceError, "no value for inv_1_rise"):
            read_measures("", ["inv_1_rise"])

    def test_failed_measure(self):
        with self.assertRaisesRegex(SpiceError, "no number for inv_1_rise"):
            read_measures("inv_1_rise = failed\n", ["inv_1_rise"])

    def test_not_finite(self):
        with self.assertRaisesRegex(SpiceError, "gave nan for inv_1_rise"):
            read_measures("inv_1_rise = nan\n", ["inv_1_rise"])

    def test_infinite(self):
        with self.assertRaisesRegex(SpiceError, "gave inf for inv_1_rise"):
            read_measures("inv_1_rise = inf\n", ["inv_1_rise"])


class Failures(unittest.TestCase):
    def test_exit_and_signal(self):
        self.assertEqual(ngspice_failure("held = 1e-4\n", 1), "exit 1")
        self.assertEqual(ngspice_failure("held = 1e-4\n", -9), "signal 9")
        self.assertIsNone(ngspice_failure("held = 1e-4\n", 0))

    def test_line_named_before_the_exit_code(self):
        self.assertEqual(ngspice_failure("Error: unknown subckt: xdut\n", 1), "Error: unknown subckt: xdut")

    def test_failed_lines(self):
        for line in ("Error: measure  remaining  find(AT) : out of interval",
                     "fatal: no such file",
                     " meas tran off when v(m)=1 fall=1 failed!",
                     "doAnalyses: TRAN:  Timestep too small",
                     "simulation(s) aborted",
                     "Error: no such vector v(x)",
                     "Warning: can't find model nfet",
                     "Model sky130_fd_pr__nfet_01v8 not found",
                     "Unknown parameter wx",
                     "undefined parameter l1"):
            with self.subTest(line=line):
                self.assertEqual(ngspice_failure(f"held = 1e-4\n{line}\n", 0), line.strip())

    def test_warning_that_is_no_failure(self):
        self.assertIsNone(ngspice_failure("Warning: can't parse 'vi': ignored\nheld = 1e-4\n", 0))


class Run(unittest.TestCase):
    """run_ngspice with a script called ngspice first on PATH."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "bin").mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def run_fake(self, body):
        script = self.root / "bin/ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
        path = f"{self.root / 'bin'}{os.pathsep}{os.environ['PATH']}"
        with mock.patch.dict(os.environ, {"PATH": path}):
            return run_ngspice(self.root / "run", "deck", "* deck\n.end\n")

    def test_log_returned_and_kept(self):
        log = self.run_fake('test -f .spiceinit && cat deck.spice && echo "held = 1e-4"')
        self.assertIn("held = 1e-4", log)
        self.assertIn("* deck", log)
        self.assertEqual((self.root / "run/deck.log").read_text(), log)
        self.assertIn("ngbehavior=hsa", (self.root / "run/.spiceinit").read_text())

    def test_exit_code(self):
        with self.assertRaisesRegex(SpiceError, r"ngspice failed \(exit 3\); see .*deck.log"):
            self.run_fake("exit 3")

    def test_error_line(self):
        with self.assertRaisesRegex(SpiceError, r"ngspice failed \(Error: unknown subckt"):
            self.run_fake('echo "Error: unknown subckt: xdut"')

    def test_no_ngspice(self):
        with mock.patch.dict(os.environ, {"PATH": str(self.root / "none")}), \
                self.assertRaisesRegex(SpiceError, "ngspice did not run"):
            run_ngspice(self.root / "run", "deck", "* deck\n")


if __name__ == "__main__":
    unittest.main()
