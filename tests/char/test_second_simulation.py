import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "tests/char/second_simulation.py"
sys.path.insert(0, str(SCRIPT.parent))

import second_simulation as second  # noqa: E402
from second_simulation import CheckError  # noqa: E402

LIBERTY = """/* a cut-down kr408 file for the tests */
library ("kr408__tt_025C_1v80") {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell ("kr408__inv_1") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        cell_rise ("delay_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("0.1, 0.2, 0.3", \\
                 "0.4, 0.5, 0.0644");
        }
        cell_fall ("delay_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("0.1, 0.2, 0.3", \\
                 "0.4, 0.5, 0.0332");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("1, 2, 3", "4, 5, 0.0106");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("1, 2, 3", "4, 5, -0.00107");
        }
      }
    }
  }
  cell ("kr408__ce2_1") {
    pin ("Y") {
      direction : "output";
      capacitance : 0.00368;
      timing () {
        related_pin : "A";
        timing_type : "three_state_disable";
        when : "B";
        cell_rise ("disable_template") {
          index_1("0.01, 0.05");
          values("0.009, 0.0108");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : "three_state_disable";
        when : "!B";
        cell_fall ("disable_template") {
          index_1("0.01, 0.05");
          values("0.029, 0.036");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("1, 2, 3", "4, 5, 0.0126");
        }
        fall_power ("energy_template") {
          index_1("0.01, 0.05");
          index_2("0.0005, 0.0025, 0.008");
          values("1, 2, 3", "4, 5, -0.0026");
        }
      }
    }
  }
}
"""

# The figures of the file above at slew index 1 and load index 2, as the second simulation would give them.
MATCHING = {"cell_rise": 0.0644, "cell_fall": 0.0332, "rise_power": 0.0106, "fall_power": -0.00107,
            "enable_rise_power": 0.0126, "enable_fall_power": -0.0026, "disable": 0.0108, "capacitance": 0.00368}


def passed(rows):
    return {name: second.within(liberty, simulated, tolerance)
            for name, liberty, simulated, tolerance, _, _ in rows}


class Reader(unittest.TestCase):
    def test_points(self):
        library = second.parse_liberty(LIBERTY)
        pin = second.cell_pin(library, "kr408__inv_1", "Y")
        _, rise = second.timing_table(pin, "A", "combinational", "cell_rise", "inv")
        self.assertEqual(rise.index_1, [0.01, 0.05])
        self.assertEqual(rise.index_2, [0.0005, 0.0025, 0.008])
        self.assertEqual(rise.at(1, 2), 0.0644)
        enable = second.cell_pin(library, "kr408__ce2_1", "Y")
        group, disable = second.timing_table(enable, "A", "three_state_disable", "cell_rise", "ce2")
        self.assertEqual(group.simple["when"], "B")
        self.assertEqual(disable.at(1), 0.0108)
        self.assertEqual(second.library_units(library)["slew_upper_threshold_pct_fall"], 0.8)

    def test_wrong_number_of_indices(self):
        pin = second.cell_pin(second.parse_liberty(LIBERTY), "kr408__inv_1", "Y")
        _, rise = second.timing_table(pin, "A", "combinational", "cell_rise", "inv")
        with self.assertRaisesRegex(CheckError, "wrong number of indices"):
            rise.at(1)

    def garbled(self, old, new, message):
        self.assertIn(old, LIBERTY)
        with self.assertRaisesRegex(CheckError, message):
            library = second.parse_liberty(LIBERTY.replace(old, new, 1))
            second.checks(library, MATCHING)

    def test_missing_semicolon(self):
        self.garbled('direction : "output";', 'direction : "output"', "';' expected")

    def test_missing_brace(self):
        self.garbled("      }\n      internal_power", "      internal_power", "ends inside")

    def test_extra_brace(self):
        self.garbled("}\n", "}\n}\n", "text after the library group")

    def test_garbled_number(self):
        self.garbled('"0.4, 0.5, 0.0644"', '"0.4, 0.5, 0.0644x"', "unreadable numbers")

    def test_not_finite(self):
        self.garbled('"0.4, 0.5, 0.0644"', '"0.4, 0.5, nan"', "not finite")

    def test_short_row(self):
        self.garbled('"0.4, 0.5, 0.0644"', '"0.4, 0.5"', "values are not 2 by 3")

    def test_unterminated_string(self):
        self.garbled('values("0.009, 0.0108");', 'values("0.009, 0.0108);', "unreadable text|expected")

    def test_attribute_twice(self):
        self.garbled('direction : "output";', 'direction : "output";\n      direction : "input";', "given twice")

    def test_missing_table(self):
        self.garbled("fall_power (", "leakage_power (", "0 internal_power groups .* with fall_power")

    def test_missing_cell(self):
        self.garbled('cell ("kr408__ce2_1")', 'cell ("kr408__ce2_2")', "0 cells kr408__ce2_1")

    def test_two_matching_groups(self):
        self.garbled('when : "!B";\n        cell_fall', 'when : "!B";\n        cell_rise', "2 three_state_disable")

    def test_disable_for_other_state(self):
        self.garbled('when : "B";', 'when : "!B";', "not B")

    def test_other_grid(self):
        self.garbled('index_2("0.0005, 0.0025, 0.008");', 'index_2("0.0005, 0.0025, 0.009");', "share one grid")

    def test_index_twice(self):
        self.garbled('values("1, 2, 3", "4, 5, 0.0106");', 'index_2("1, 2, 3");\n values("1, 2, 3", "4, 5, 6");',
                     "2 index_2 attributes")

    def test_time_unit(self):
        with self.assertRaisesRegex(CheckError, "time_unit is 1ps"):
            second.library_units(second.parse_liberty(LIBERTY.replace('"1ns"', '"1ps"')))

    def test_missing_threshold(self):
        with self.assertRaisesRegex(CheckError, "has no slew_upper_threshold_pct_rise"):
            second.library_units(second.parse_liberty(LIBERTY.replace("slew_upper_threshold_pct_rise : 80;", "")))

    def test_empty(self):
        with self.assertRaisesRegex(CheckError, "empty"):
            second.parse_liberty("/* nothing */\n")

    def test_missing_file(self):
        with self.assertRaisesRegex(CheckError, "cannot read the Liberty file"):
            second.read_liberty(ROOT / "tests/char/no_such.lib")


class Comparison(unittest.TestCase):
    def test_just_inside_and_past(self):
        for tolerance in (second.DELAY_TOLERANCE, second.ENERGY_TOLERANCE, second.EDGE_ENERGY_TOLERANCE,
                          second.DISABLE_TOLERANCE, second.CAPACITANCE_TOLERANCE):
            for reference in (64.4, -1.07):
                with self.subTest(tolerance=tolerance, reference=reference):
                    for sign in (1, -1):
                        self.assertTrue(second.within(reference * (1 + sign * tolerance * 0.99), reference, tolerance))
                        self.assertFalse(second.within(reference * (1 + sign * tolerance * 1.01), reference, tolerance))

    def test_unusable(self):
        for liberty, simulated in ((1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))):
            with self.subTest(liberty=liberty, simulated=simulated), self.assertRaises(CheckError):
                second.within(liberty, simulated, 0.03)

    def test_apart(self):
        self.assertTrue(second.apart(64.4, 33.2, 0.03))
        self.assertTrue(second.apart(33.2, 64.4, 0.03))
        self.assertFalse(second.apart(64.4, 65.0, 0.03))

    def test_matching_figures(self):
        self.assertTrue(all(passed(second.checks(second.parse_liberty(LIBERTY), MATCHING)).values()))

    def test_swapped_edges(self):
        text = LIBERTY.replace('cell_rise ("delay', 'swap ("delay').replace('cell_fall ("delay', 'cell_rise ("delay')
        text = text.replace('swap ("delay', 'cell_fall ("delay')
        results = passed(second.checks(second.parse_liberty(text), MATCHING))
        self.assertFalse(results["kr408__inv_1 cell_rise"])
        self.assertFalse(results["kr408__inv_1 cell_fall"])

    def test_swapped_power(self):
        text = LIBERTY.replace("rise_power (", "swap_power (").replace("fall_power (", "rise_power (")
        text = text.replace("swap_power (", "fall_power (")
        results = passed(second.checks(second.parse_liberty(text), MATCHING))
        self.assertTrue(results["kr408__inv_1 rise_power + fall_power"])
        self.assertFalse(results["kr408__inv_1 rise_power"])
        self.assertFalse(results["kr408__inv_1 fall_power"])
        self.assertTrue(results["kr408__ce2_1 rise_power + fall_power from A"])
        self.assertFalse(results["kr408__ce2_1 rise_power from A"])

    def test_doubled_figures(self):
        doubled = {name: 2 * value for name, value in MATCHING.items()}
        self.assertFalse(any(passed(second.checks(second.parse_liberty(LIBERTY), doubled)).values()))


class Command(unittest.TestCase):
    """The script with a Liberty file, netlists and models from a temporary folder, and a fake ngspice."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        models = self.root / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
        models.parent.mkdir(parents=True)
        models.write_text("* empty\n")
        (self.root / "extracted").mkdir()
        for cell, ports in (("kr408__inv_1", "A VGND VNB VPB VPWR Y"), ("kr408__ce2_1", "A B VGND VNB VPB VPWR Y")):
            (self.root / f"extracted/{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
        (self.root / "test.lib").write_text(LIBERTY)
        (self.root / "bin").mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, ngspice, lib="test.lib"):
        script = self.root / "bin/ngspice"
        script.write_text(f"#!/bin/sh\n{ngspice}\n")
        script.chmod(0o755)
        environment = dict(os.environ, PDK_ROOT=str(self.root / "pdk"),
                           PATH=f"{self.root / 'bin'}{os.pathsep}{os.environ['PATH']}")
        return subprocess.run([sys.executable, str(SCRIPT), "--lib", str(self.root / lib),
                               "--extracted", str(self.root / "extracted"), "--work", str(self.root / "work")],
                              env=environment, capture_output=True, text=True, cwd=ROOT)

    def test_ngspice_exit(self):
        result = self.run_script("exit 1")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice failed (exit 1)", result.stderr)

    def test_no_values(self):
        result = self.run_script("echo done")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice gave no value", result.stderr)

    def test_missing_liberty(self):
        result = self.run_script("exit 0", lib="missing.lib")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read the Liberty file", result.stderr)

    def test_missing_netlist(self):
        (self.root / "extracted/kr408__ce2_1.spice").unlink()
        result = self.run_script("exit 0")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no extracted netlist", result.stderr)

    def test_cell_not_in_the_netlist(self):
        (self.root / "extracted/kr408__ce2_1.spice").write_text(".subckt kr408__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
        result = self.run_script("exit 0")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no .subckt kr408__ce2_1 in", result.stderr)

    def test_other_ports(self):
        (self.root / "extracted/kr408__ce2_1.spice").write_text(".subckt kr408__ce2_1 A VGND VNB VPB VPWR Y\n.ends\n")
        result = self.run_script("exit 0")
        self.assertEqual(result.returncode, 1)
        self.assertIn("has ports A VGND VNB VPB VPWR Y", result.stderr)


if __name__ == "__main__":
    unittest.main()
