import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "benches/standing/standing.py"
sys.path.insert(0, str(SCRIPT.parent))

import standing  # noqa: E402
from standing import BenchError  # noqa: E402
from liberty import LibertyError, parse_liberty  # noqa: E402
from spice import SpiceError  # noqa: E402

VDD = 1.8

LIBERTY = """library ("kr408__tt_025C_1v80") {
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
  cell ("kr408__ce2_1") {
    pin ("Y") {
      timing () {
        related_pin : "B";
        timing_type : "three_state_enable";
        when : "A";
        cell_fall ("delay_template") {
          index_1("0.01, 1.5");
          index_2("0.0005, 0.008");
          values("0.011, 0.012", "0.094, 0.2");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : "three_state_disable";
        when : "!A";
        cell_fall ("disable_template") {
          index_1("0.01, 0.05");
          values("0.002, 0.003");
        }
      }
    }
  }
}
"""

NETLIST = """* two cells for the tests, no devices
.subckt kr408__ce2_1 A B VGND VNB VPB VPWR Y
.ends kr408__ce2_1
"""

ENABLE = """[[point]]
name = "ce2_1_b_rise_1500ps_0p5ff"
cell = "kr408__ce2_1"
arc = "three_state_enable"
related = "B"
when = "A"
table = "cell_fall"
levels = {A = 1, B = 0}
moves = {B = 1}
slew_ns = 1.5
load_pf = 0.0005
"""

DISABLE = """[[point]]
name = "ce2_1_b_rise_disable_50ps"
cell = "kr408__ce2_1"
arc = "three_state_disable"
related = "B"
when = "!A"
table = "cell_fall"
levels = {A = 0, B = 0}
moves = {B = 1}
slew_ns = 0.05
"""

# The enable point crosses in at 1.45 ns and out 94 ps later, as its table says; the disable point's held
# current falls to a tenth 3 ps after its input.
GOOD = {"p0_in": 1.45e-9, "p0_out": 1.544e-9, "p0_start": 1.8, "p0_end": 0.001,
        "p1_in": 0.25e-9, "p1_out": 0.253e-9, "p1_held": 2e-5, "p1_end": 1e-9}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = self.root / name
        path.write_text(text)
        return path


# FIGURES
class ErrorShare(unittest.TestCase):
    def test_five_percent_at_the_limit_and_just_past(self):
        self.assertAlmostEqual(standing.error_share(100e-12, 105e-12), 1.0)
        self.assertGreater(standing.error_share(100e-12, 105.1e-12), 1.0)
        self.assertGreater(standing.error_share(100e-12, 94.9e-12), 1.0)

    def test_two_picoseconds_at_the_limit_and_just_past(self):
        self.assertAlmostEqual(standing.error_share(10e-12, 12e-12), 1.0)
        self.assertGreater(standing.error_share(10e-12, 12.1e-12), 1.0)
        self.assertGreater(standing.error_share(10e-12, 7.9e-12), 1.0)

    def test_negative_delay(self):
        self.assertAlmostEqual(standing.error_share(-100e-12, -105e-12), 1.0)

    def test_issue_point(self):
        self.assertAlmostEqual(standing.error_share(107.2e-12, 94.9e-12), 12.3 / 5.36, places=3)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(standing.worst({"first": 0.5, "second": 1.2}), ("second", 1.2))
        self.assertEqual(standing.worst({"second": 1.2, "first": 0.5}), ("second", 1.2))

    def test_tie_goes_to_the_first(self):
        self.assertEqual(standing.worst({"first": 1.0, "second": 1.0}), ("first", 1.0))

    def test_nothing_to_judge(self):
        with self.assertRaisesRegex(BenchError, "no point"):
            standing.worst({})


# POINTS
class Points(Folder):
    def test_good(self):
        points = standing.read_points(self.write("points.toml", ENABLE + DISABLE))
        self.assertEqual([point["name"] for point in points],
                         ["ce2_1_b_rise_1500ps_0p5ff", "ce2_1_b_rise_disable_50ps"])

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "cannot read the points"):
            standing.read_points(self.write("points.toml", ENABLE.replace("]]", "]", 1)))

    def test_missing_file(self):
        with self.assertRaisesRegex(BenchError, "cannot read the points"):
            standing.read_points(self.root / "none.toml")

    def test_empty(self):
        with self.assertRaisesRegex(BenchError, "holds no"):
            standing.read_points(self.write("points.toml", "# nothing\n"))

    def test_missing_key(self):
        with self.assertRaisesRegex(BenchError, "has no table"):
            standing.read_points(self.write("points.toml", ENABLE.replace('table = "cell_fall"\n', "")))

    def test_repeated_name(self):
        with self.assertRaisesRegex(BenchError, "repeated"):
            standing.read_points(self.write("points.toml", ENABLE + ENABLE))

    def test_enable_without_load(self):
        with self.assertRaisesRegex(BenchError, "needs load_pf"):
            standing.read_points(self.write("points.toml", ENABLE.replace("load_pf = 0.0005\n", "")))

    def test_move_that_changes_nothing(self):
        with self.assertRaisesRegex(BenchError, "change only pins"):
            standing.read_points(self.write("points.toml", ENABLE.replace("moves = {B = 1}", "moves = {B = 0}")))

    def test_unknown_arc(self):
        with self.assertRaisesRegex(BenchError, "arc must be"):
            standing.read_points(self.write("points.toml", ENABLE.replace("three_state_enable", "combinational")))

    def test_slew_not_a_number(self):
        with self.assertRaisesRegex(BenchError, "above zero"):
            standing.read_points(self.write("points.toml", ENABLE.replace("slew_ns = 1.5", 'slew_ns = "1.5"')))

    def test_output_left_over(self):
        point = {"name": "p", "cell": "kr408__ce2_1", "levels": {"A": 1}}
        with self.assertRaisesRegex(BenchError, "leaves B Y as its output"):
            standing.output_of(point, standing.subckt_ports(NETLIST, "kr408__ce2_1", "the test netlist"))

    def test_level_of_no_port(self):
        point = {"name": "p", "cell": "kr408__ce2_1", "levels": {"A": 1, "B": 0, "C": 0}}
        with self.assertRaisesRegex(BenchError, "C is no port"):
            standing.output_of(point, standing.subckt_ports(NETLIST, "kr408__ce2_1", "the test netlist"))


# LIBERTY
class Tables(Folder):
    def setUp(self):
        super().setUp()
        self.library = parse_liberty(LIBERTY)
        self.enable, self.disable = standing.read_points(self.write("points.toml", ENABLE + DISABLE))

    def test_enable_point(self):
        self.assertAlmostEqual(standing.table_value(self.library, self.enable, "Y"), 94e-12)

    def test_disable_point(self):
        self.assertAlmostEqual(standing.table_value(self.library, self.disable, "Y"), 3e-12)

    def test_slew_off_the_index(self):
        self.enable["slew_ns"] = 0.5
        with self.assertRaisesRegex(BenchError, "0.5 is no point of the index"):
            standing.table_value(self.library, self.enable, "Y")

    def test_load_off_the_index(self):
        self.enable["load_pf"] = 0.0025
        with self.assertRaisesRegex(BenchError, "0.0025 is no point of the index"):
            standing.table_value(self.library, self.enable, "Y")

    def test_other_when(self):
        self.enable["when"] = "!A"
        with self.assertRaisesRegex(LibertyError, "0 three_state_enable timing groups"):
            standing.table_value(self.library, self.enable, "Y")

    def test_no_when_where_the_group_has_one(self):
        del self.enable["when"]
        with self.assertRaisesRegex(BenchError, "the group's when is 'A', not None"):
            standing.table_value(self.library, self.enable, "Y")

    def test_other_table(self):
        self.enable["table"] = "cell_rise"
        with self.assertRaisesRegex(LibertyError, "0 three_state_enable timing groups"):
            standing.table_value(self.library, self.enable, "Y")


# DECK
class Deck(Folder):
    def setUp(self):
        super().setUp()
        self.points = standing.read_points(self.write("points.toml", ENABLE + DISABLE))
        thresholds = standing.library_units(parse_liberty(LIBERTY))
        ports = {"kr408__ce2_1": standing.subckt_ports(NETLIST, "kr408__ce2_1", "the test netlist")}
        self.text, self.stop = standing.deck(self.points, ports, {point["name"]: "Y" for point in self.points}, VDD,
                                             "tt_025C_1v80", ["header.spice", "cells.spice"], thresholds)

    def line(self, start):
        lines = [line for line in self.text.splitlines() if line.startswith(start)]
        self.assertEqual(len(lines), 1, start)
        return lines[0]

    def test_inputs_start_at_the_side_state(self):
        self.assertEqual(self.line("Vp0_a "), f"Vp0_a in_p0_a 0 {VDD:g}")
        self.assertEqual(self.line("Vp0_b "), f"Vp0_b in_p0_b 0 PWL(0 0 2e-10 0 2.7e-09 {VDD:g})")
        self.assertEqual(self.line("Vp1_a "), "Vp1_a in_p1_a 0 0")

    def test_enabled_output_held_at_the_rail_it_leaves(self):
        self.assertEqual(self.line("Vp0_rail "), f"Vp0_rail rail_p0 0 {VDD:g}")
        self.assertEqual(self.line("Sp0 "), "Sp0 out_p0 rail_p0 hold_p0 0 holdswitch")

    def test_hold_opens_twenty_picoseconds_before_the_edge(self):
        fields = re.search(r"PWL\((.*)\)", self.line("Vp0_hold ")).group(1).split()
        points = [(float(fields[i]), float(fields[i + 1])) for i in range(0, len(fields), 2)]
        self.assertEqual(points[0], (0.0, 1.0))
        self.assertAlmostEqual(points[-1][0], standing.EDGE_AT - 20e-12)
        self.assertEqual(points[-1][1], 0.0)

    def test_disabled_output_held_at_mid_rail(self):
        self.assertEqual(self.line("Vp1_mid "), f"Vp1_mid out_p1 0 {VDD / 2:g}")
        self.assertIn("meas tran p1_held find v(held_p1) at=1.9e-10", self.text)

    def test_output_edge_of_the_table(self):
        self.assertIn("meas tran p0_out when v(out_p0)=0.9 fall=1 td=2e-10", self.text)
        self.assertIn("meas tran p0_in when v(in_p0_b)=0.9 rise=1 td=2e-10", self.text)

    def test_bounded_transient(self):
        self.assertIn(f"tran 0.1p {self.stop:.6g} 0 1e-12", self.text)
        self.assertGreater(self.stop, standing.EDGE_AT + 2.5e-9)


# RUN
class Main(Folder):
    def setUp(self):
        super().setUp()
        (self.root / "bin").mkdir()
        self.write("points.toml", ENABLE + DISABLE)
        self.write("kr408__tt_025C_1v80.lib", LIBERTY)
        self.write("cells.spice", NETLIST)
        self.write("header.spice", "* header\n")
        (self.root / "run").mkdir()
        patcher = mock.patch.dict(os.environ, {
            "PATH": f"{self.root / 'bin'}{os.pathsep}{os.environ['PATH']}",
            "SIGNOFF_HEADER": str(self.root / "header.spice"), "SIGNOFF_NETLIST": str(self.root / "cells.spice"),
            "SIGNOFF_DIR": str(self.root / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": "tt_025C_1v80"})
        patcher.start()
        self.addCleanup(patcher.stop)

    def fake(self, values, code=0, extra=""):
        lines = "".join(f'echo "{name} = {value}"\n' for name, value in values.items())
        script = self.root / "bin/ngspice"
        script.write_text(f"#!/bin/sh\n{lines}{extra}exit {code}\n")
        script.chmod(0o755)

    def run_main(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            standing.main(["--points", str(self.root / "points.toml"),
                           "--lib", str(self.root / "kr408__{corner}.lib")])
        return output.getvalue()

    def test_good(self):
        self.fake(GOOD)
        text = self.run_main()
        self.assertIn("ce2_1_b_rise_1500ps_0p5ff_cell_ps = 94.00", text)
        self.assertIn("ce2_1_b_rise_1500ps_0p5ff_table_ps = 94.00", text)
        self.assertIn("ce2_1_b_rise_disable_50ps_cell_ps = 3.00", text)
        self.assertIn("worst_error_share = 0.000", text)

    def test_table_faster_than_the_cell(self):
        self.fake({**GOOD, "p0_out": 1.45e-9 + 107.2e-12})
        text = self.run_main()
        self.assertIn("worst point: ce2_1_b_rise_1500ps_0p5ff", text)
        self.assertIn("worst_error_share = 2.463", text)

    def test_disable_slower_than_the_table(self):
        self.fake({**GOOD, "p1_out": 0.25e-9 + 54.1e-12})
        text = self.run_main()
        self.assertIn("worst point: ce2_1_b_rise_disable_50ps", text)

    def test_exit_status(self):
        self.fake(GOOD, code=1)
        with self.assertRaisesRegex(SpiceError, r"ngspice failed \(exit 1\)"):
            self.run_main()

    def test_error_line(self):
        self.fake(GOOD, extra='echo "Error: unknown subckt: xp0"\n')
        with self.assertRaisesRegex(SpiceError, "ngspice failed \\(Error: unknown subckt"):
            self.run_main()

    def test_missing_measure(self):
        self.fake({name: value for name, value in GOOD.items() if name != "p1_held"})
        with self.assertRaisesRegex(SpiceError, "no value for p1_held"):
            self.run_main()

    def test_garbled_measure(self):
        self.fake({**GOOD, "p0_out": "2.5e-10x"})
        with self.assertRaisesRegex(SpiceError, "no number for p0_out"):
            self.run_main()

    def test_not_finite(self):
        self.fake({**GOOD, "p0_out": "nan"})
        with self.assertRaisesRegex(SpiceError, "gave nan"):
            self.run_main()

    def test_output_not_held(self):
        self.fake({**GOOD, "p0_start": 1.6})
        with self.assertRaisesRegex(BenchError, "not held at its rail"):
            self.run_main()

    def test_output_does_not_switch(self):
        self.fake({**GOOD, "p0_end": 0.2})
        with self.assertRaisesRegex(BenchError, "not at the other rail"):
            self.run_main()

    def test_disabled_output_not_driven_before(self):
        self.fake({**GOOD, "p1_held": 9e-8})
        with self.assertRaisesRegex(BenchError, "so it is not driven"):
            self.run_main()

    def test_disabled_output_just_let_go(self):
        self.fake({**GOOD, "p1_end": 1.9e-6})
        self.assertIn("worst_error_share", self.run_main())

    def test_disabled_output_still_driven(self):
        self.fake({**GOOD, "p1_end": 2.1e-6})
        with self.assertRaisesRegex(BenchError, "still driven"):
            self.run_main()

    def test_missing_liberty(self):
        self.fake(GOOD)
        (self.root / "kr408__tt_025C_1v80.lib").unlink()
        with self.assertRaisesRegex(LibertyError, "cannot read the Liberty file"):
            self.run_main()

    def test_outside_signoff(self):
        del os.environ["SIGNOFF_DIR"]
        with self.assertRaisesRegex(BenchError, "SIGNOFF_DIR is not set"):
            self.run_main()

    def test_cell_not_in_the_netlist(self):
        self.fake(GOOD)
        self.write("cells.spice", NETLIST.replace("ce2_1", "inv_1"))
        with self.assertRaisesRegex(SpiceError, "no .subckt kr408__ce2_1"):
            self.run_main()


if __name__ == "__main__":
    unittest.main()
