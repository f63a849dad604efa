import importlib.util
import os
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "benches/compare/compare.py"

specification = importlib.util.spec_from_file_location("compare", SCRIPT)
compare = importlib.util.module_from_spec(specification)
specification.loader.exec_module(compare)

INVERTER = """* extracted
.subckt kr408__inv_1 A VGND VNB
+ VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.41 l=0.15
.ends kr408__inv_1
"""

LEF = """MACRO kr408__fill_1
  CLASS CORE SPACER ;
END kr408__fill_1
MACRO kr408__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
END kr408__inv_1
"""

INVERTING = {"input": "A", "output": "Y", "inverting": True}


def case(row="kr408", load="5ff", arc=INVERTING):
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    return compare.Case("inv_1", row, load, arc, f"{row}__inv_1", ports, f"{row}__inv_1", ports)


class Ratio(unittest.TestCase):
    def test_rise_worse(self):
        ratio = compare.worst_ratio({"rise": 45.0, "fall": 30.0}, {"rise": 50.0, "fall": 40.0}, "inv_1")
        self.assertAlmostEqual(ratio, 0.9)

    def test_fall_worse(self):
        ratio = compare.worst_ratio({"rise": 30.0, "fall": 45.0}, {"rise": 40.0, "fall": 50.0}, "inv_1")
        self.assertAlmostEqual(ratio, 0.9)

    def test_target_over_source(self):
        ratio = compare.worst_ratio({"rise": 60.0, "fall": 60.0}, {"rise": 40.0, "fall": 50.0}, "inv_1")
        self.assertAlmostEqual(ratio, 1.5)

    def test_missing_edge(self):
        with self.assertRaisesRegex(compare.BenchError, "no fall delay"):
            compare.worst_ratio({"rise": 30.0}, {"rise": 40.0, "fall": 50.0}, "inv_1")

    def test_missing_source_edge(self):
        with self.assertRaisesRegex(compare.BenchError, "no rise delay"):
            compare.worst_ratio({"rise": 30.0, "fall": 30.0}, {"fall": 50.0}, "inv_1")

    def test_negative_delay(self):
        with self.assertRaisesRegex(compare.BenchError, "not positive"):
            compare.worst_ratio({"rise": -3.0, "fall": 30.0}, {"rise": 40.0, "fall": 50.0}, "inv_1")


class Netlists(unittest.TestCase):
    def test_unconnected_port(self):
        with self.assertRaisesRegex(compare.BenchError, "no connection for port B"):
            compare.instance("dut", "kr408__ce2_1", ["A", "B", "Y"], {"A": "a", "Y": "y"})

    def test_area(self):
        self.assertAlmostEqual(compare.area_um2(LEF, "kr408__inv_1", "test"), 1.38 * 4.08)

    def test_area_without_size(self):
        with self.assertRaisesRegex(compare.BenchError, "no SIZE in MACRO kr408__fill_1"):
            compare.area_um2(LEF, "kr408__fill_1", "test")

    def test_area_missing_macro(self):
        with self.assertRaisesRegex(compare.BenchError, "no MACRO kr408__inv_4"):
            compare.area_um2(LEF, "kr408__inv_4", "test")


class Deck(unittest.TestCase):
    def test_inverting_edges(self):
        lines = compare.case_measures(case(), 1.8)
        self.assertIn(".meas tran inv_1_kr408_5ff_fall trig v(in_inv_1_kr408_5ff) val=0.9 rise=1 "
                      "targ v(out_inv_1_kr408_5ff) val=0.9 fall=1", lines)

    def test_buffer_edges(self):
        arc = {"input": "A", "output": "Y", "inverting": False}
        lines = compare.case_measures(case(arc=arc), 1.6)
        self.assertIn(".meas tran inv_1_kr408_5ff_fall trig v(in_inv_1_kr408_5ff) val=0.8 fall=1 "
                      "targ v(out_inv_1_kr408_5ff) val=0.8 fall=1", lines)

    def test_fanout_load(self):
        lines = compare.case_lines(case(row="kr272", load="fo4"), 1.8, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        loads = [line for line in lines if line.startswith("Xload_")]
        self.assertEqual(len(loads), 4)
        self.assertTrue(all(line.endswith(" kr272__inv_1") for line in loads))
        self.assertFalse(any(line.startswith("Cload") for line in lines))

    def test_transient_bounded(self):
        text = compare.deck([case()], "tt_025C_1v80", 1.8, [], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertEqual([line for line in text.splitlines() if line.startswith(".tran")], [".tran 1e-12 8e-09 0 1e-12"])

    def test_five_femtofarad_load(self):
        lines = compare.case_lines(case(), 1.8, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertIn("Cload_inv_1_kr408_5ff out_inv_1_kr408_5ff 0 5.0f", lines)

    def test_side_inputs(self):
        arc = {"input": "A", "output": "Y", "inverting": True, "follow": ["B"], "high": ["CK"], "low": ["CKN"]}
        ports = ["A", "B", "CK", "CKN", "VGND", "VNB", "VPB", "VPWR", "Y"]
        under_test = compare.Case("cgce2_1", "kr408", "5ff", arc, "kr408__cgce2_1", ports,
                                  "kr408__inv_1", ports)
        lines = compare.case_lines(under_test, 1.8, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertIn("Xdut_cgce2_1_kr408_5ff in_cgce2_1_kr408_5ff follow vpwr 0 0 0 "
                      "vdd_cgce2_1_kr408_5ff vdd_cgce2_1_kr408_5ff out_cgce2_1_kr408_5ff kr408__cgce2_1",
                      lines)


class Command(unittest.TestCase):
    def run_bench(self, environment, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = self.run_bench(environment, "--cells", "inv_1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_HEADER is not set", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_stale_source_netlist(self):
        with tempfile.TemporaryDirectory() as name:
            work = Path(name)
            (work / "extracted").mkdir()
            (work / "sources").mkdir()
            netlist = work / "extracted/kr272__inv_1.spice"
            netlist.write_text(INVERTER.replace("kr408", "kr272"))
            source = work / "sources/kr272__inv_1.mag"
            source.write_text("magic\n")
            later = time.time() + 10
            os.utime(source, (later, later))
            (work / "cells.spice").write_text(INVERTER)
            environment = dict(os.environ, SIGNOFF_HEADER=str(work / "cells.spice"),
                               SIGNOFF_NETLIST=str(work / "cells.spice"), SIGNOFF_DIR=str(work),
                               SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_025C_1v80")
            result = self.run_bench(environment, "--cells", "inv_1", "--extracted", str(work / "extracted"),
                                    "--sources", str(work / "sources"))
            self.assertEqual(result.returncode, 1)
            self.assertIn("is older than", result.stderr)
            self.assertEqual(result.stdout, "")

    def test_cell_without_arc(self):
        with tempfile.TemporaryDirectory() as name:
            work = Path(name)
            (work / "arcs.toml").write_text('[inv_1]\ninput = "A"\noutput = "Y"\ninverting = true\n')
            environment = dict(os.environ, SIGNOFF_HEADER="header", SIGNOFF_NETLIST=str(work / "arcs.toml"),
                               SIGNOFF_DIR=str(work), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_025C_1v80")
            result = self.run_bench(environment, "--cells", "nand2_1", "--arcs", str(work / "arcs.toml"),
                                    "--extracted", str(work))
            self.assertEqual(result.returncode, 1)
            self.assertIn("has no arc for nand2_1", result.stderr)
            self.assertEqual(result.stdout, "")

    def test_missing_source_netlist(self):
        with tempfile.TemporaryDirectory() as name:
            work = Path(name)
            (work / "cells.spice").write_text(INVERTER)
            environment = dict(os.environ, SIGNOFF_HEADER=str(work / "cells.spice"),
                               SIGNOFF_NETLIST=str(work / "cells.spice"), SIGNOFF_DIR=str(work),
                               SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_025C_1v80")
            result = self.run_bench(environment, "--cells", "inv_1", "--extracted", str(work))
            self.assertEqual(result.returncode, 1)
            self.assertIn("no extracted netlist", result.stderr)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
