import contextlib
import io
import itertools
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "char/characterise.py"
sys.path.insert(0, str(SCRIPT.parent))

import characterise  # noqa: E402
from characterise import CharError, Event, Window  # noqa: E402

VDD = 1.8
CE2_PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
CGCE2_PORTS = ["A", "B", "CK", "CKN", "VGND", "VNB", "VPB", "VPWR", "Y"]

INVERTER_NETLIST = """* kr408__inv_1 for the tests, no devices
.subckt kr408__inv_1 A VGND VNB VPB VPWR Y
.ends kr408__inv_1
"""

LEF = """MACRO kr408__inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
END kr408__inv_1
MACRO kr408__fill_1
  CLASS CORE SPACER ;
  SIZE 0.460 BY 4.080 ;
END kr408__fill_1
"""

LIMITS = """[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
"""

INVERTER_ENTRY = """[cell.kr408__inv_1]
output = "Y"
function = "!A"
loads_pf = [0.0005, 0.0025]
"""

FILL_ENTRY = """[cell.kr408__fill_1]
ports = ["VGND", "VNB", "VPB", "VPWR"]
"""


def truth(expression, pins, expected):
    """The expression against a Python function over every input combination."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        yield levels, expression.value(levels), int(bool(expected(**levels)))


def ramp(time, points):
    moments, volts = zip(*points)
    return np.interp(time, moments, volts)


# EXPRESSIONS
class Expressions(unittest.TestCase):
    def check(self, text, pins, expected):
        for levels, found, wanted in truth(characterise.Expression(text), pins, expected):
            self.assertEqual(found, wanted, f"{text} at {levels}")

    def test_space_binds_tighter_than_or(self):
        self.check("A B|C", "ABC", lambda A, B, C: (A and B) or C)

    def test_not_binds_tighter_than_xor(self):
        self.check("!A^B", "AB", lambda A, B: (not A) ^ B)

    def test_xor_binds_tighter_than_and(self):
        self.check("A^B&C", "ABC", lambda A, B, C: (A ^ B) and C)

    def test_and_binds_tighter_than_plus(self):
        self.check("A+B*C", "ABC", lambda A, B, C: A or (B and C))

    def test_postfix_not(self):
        self.check("A' B", "AB", lambda A, B: (not A) and B)
        self.check("(A|B)'", "AB", lambda A, B: not (A or B))

    def test_space_before_parenthesis(self):
        self.check("A (B|C)", "ABC", lambda A, B, C: A and (B or C))

    def test_constants(self):
        self.check("A|0", "A", lambda A: A)
        self.check("A&1", "A", lambda A: A)

    def test_unknown_operator(self):
        for text in ("A$B", "A-B", "A=B"):
            with self.subTest(text=text), self.assertRaisesRegex(CharError, "unknown operator"):
                characterise.Expression(text)

    def test_unbalanced_parentheses(self):
        for text in ("(A&B", "A&B)", "((A)", "A&(B|C"):
            with self.subTest(text=text), self.assertRaises(CharError):
                characterise.Expression(text)

    def test_empty(self):
        for text in ("", "   "):
            with self.subTest(text=text), self.assertRaisesRegex(CharError, "empty expression"):
                characterise.Expression(text)

    def test_dangling_operator(self):
        for text in ("A|", "!", "A&&B"):
            with self.subTest(text=text), self.assertRaises(CharError):
                characterise.Expression(text)

    def test_name_that_is_no_input(self):
        with self.assertRaisesRegex(CharError, "names C, which is no input"):
            characterise.Expression("A&C").value({"A": 1, "B": 1})

    def test_cell_function_naming_no_input(self):
        with self.assertRaisesRegex(CharError, "names C, which are no inputs"):
            characterise.Cell("kr408__ce2_1", {"output": "Y", "function": "!A", "three_state": "A^C"}, CE2_PORTS)


# CELL MODEL
class Cells(unittest.TestCase):
    def test_three_state_events(self):
        cell = characterise.Cell("kr408__ce2_1", {"output": "Y", "function": "!A", "three_state": "A^B"}, CE2_PORTS)
        found = sorted((event.pin, event.edge, tuple(sorted(event.before.items())), event.kind, event.out_edge)
                       for event in cell.events())
        expected = sorted([
            ("A", 1, (("A", 0), ("B", 0)), "three_state_disable", 0),
            ("A", 0, (("A", 1), ("B", 0)), "three_state_enable", 1),
            ("A", 1, (("A", 0), ("B", 1)), "three_state_enable", 0),
            ("A", 0, (("A", 1), ("B", 1)), "three_state_disable", 1),
            ("B", 1, (("A", 0), ("B", 0)), "three_state_disable", 0),
            ("B", 0, (("A", 0), ("B", 1)), "three_state_enable", 1),
            ("B", 1, (("A", 1), ("B", 0)), "three_state_enable", 0),
            ("B", 0, (("A", 1), ("B", 1)), "three_state_disable", 1)])
        self.assertEqual(found, expected)

    def cgce2(self, legal=None):
        entry = {"output": "Y", "function": "!A", "three_state": "!CK | CKN | (A^B)",
                 "legal": legal if legal is not None else {"CKN": "!CK"}}
        return characterise.Cell("kr408__cgce2_1", entry, CGCE2_PORTS)

    def test_follower_moves_opposite(self):
        cell = self.cgce2()
        self.assertEqual(cell.free, ["A", "B", "CK"])
        self.assertEqual(cell.moved("CK"), [("CK", 1), ("CKN", -1)])
        self.assertEqual(cell.moved("A"), [("A", 1)])
        for state in cell.states():
            self.assertEqual(cell.levels(state)["CKN"], 1 - state["CK"])

    def test_follower_ramps_with_its_leader(self):
        cell = self.cgce2()
        rise = next(event for event in cell.events() if event.pin == "CK" and event.edge == 1
                    and event.before == {"A": 0, "B": 0, "CK": 0})
        plan = characterise.schedule(cell, [rise], 50e-12, 1e-9, VDD)
        window = plan.windows[0]
        moments = sorted({moment for pin in ("CK", "CKN") for moment, _ in plan.sources[pin]})
        clock, inverse = (ramp(moments, plan.sources[pin]) for pin in ("CK", "CKN"))
        self.assertTrue(np.allclose(clock + inverse, VDD))
        ends = [window.start, window.start + window.ramp]
        self.assertTrue(np.allclose(ramp(ends, plan.sources["CK"]), [0.0, VDD]))
        self.assertTrue(np.allclose(ramp(ends, plan.sources["CKN"]), [VDD, 0.0]))

    def test_legal_pin_not_an_input(self):
        with self.assertRaisesRegex(CharError, "legal pin Q must be an input"):
            self.cgce2({"Q": "!CK"})

    def test_legal_pin_following_a_follower(self):
        with self.assertRaisesRegex(CharError, "legal pin"):
            self.cgce2({"CKN": "!CK", "B": "!CKN"})


# CROSSINGS
class Crossings(unittest.TestCase):
    time = np.linspace(0.0, 10.0, 11)
    triangle = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)

    def test_first_rising(self):
        self.assertAlmostEqual(characterise.crossing(self.time, self.triangle, 2.5, True, 0.0, 10.0), 2.5)

    def test_first_falling(self):
        self.assertAlmostEqual(characterise.crossing(self.time, self.triangle, 2.5, False, 0.0, 10.0), 7.5)

    def test_start_between_samples(self):
        self.assertAlmostEqual(characterise.crossing(self.time, self.triangle, 2.5, True, 2.2, 10.0), 2.5)
        self.assertIsNone(characterise.crossing(self.time, self.triangle, 2.5, True, 2.6, 10.0))

    def test_none(self):
        flat = np.full(11, 1.0)
        self.assertIsNone(characterise.crossing(self.time, flat, 2.5, True, 0.0, 10.0))
        self.assertIsNone(characterise.crossing(self.time, self.triangle, 6.0, True, 0.0, 10.0))

    def test_wave_crossing_back(self):
        wave = np.array([0, 3, 0, 3, 3, 3, 0, 0, 0, 0, 0], dtype=float)
        self.assertAlmostEqual(characterise.crossing(self.time, wave, 1.5, True, 0.0, 10.0), 0.5)
        self.assertAlmostEqual(characterise.crossing(self.time, wave, 1.5, True, 1.0, 10.0), 2.5)
        self.assertAlmostEqual(characterise.crossing(self.time, wave, 1.5, False, 0.0, 10.0), 1.5)
        self.assertAlmostEqual(characterise.crossing(self.time, wave, 1.5, False, 2.0, 10.0), 5.5)


# EDGES
def edge_waves(in_points, out_points, pin="a", vpwr=-2e-6, vpb=-1e-6):
    time = np.linspace(0.0, 3e-9, 3001)
    return {"time": time, f"v(in_{pin})": ramp(time, in_points), "v(out)": ramp(time, out_points),
            "i(vvpwr)": np.full(time.shape, vpwr), "i(vvpb)": np.full(time.shape, vpb)}


class Edges(unittest.TestCase):
    # Input ramp 1.00 to 1.10 ns, output ramp 1.08 to 1.18 ns, 3 uA from the supplies over 1 ns.
    fall = Event("A", 1, {"A": 0}, {"A": 1}, 1, 0)
    rise = Event("A", 0, {"A": 1}, {"A": 0}, 0, 1)

    def falling(self, final):
        return edge_waves([(0, 0), (1.0e-9, 0), (1.1e-9, VDD)], [(0, VDD), (1.08e-9, VDD), (1.18e-9, final)])

    def test_falling_output(self):
        into, delay, slew, energy = characterise.edge_figures(
            self.falling(0.0), Window(self.fall, 1e-9, 100e-12, 2e-9), VDD, "A")
        self.assertAlmostEqual(into, 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(delay, 80e-12, delta=1e-15)
        self.assertAlmostEqual(slew, 60e-12, delta=1e-15)
        self.assertAlmostEqual(energy, VDD * 3e-6 * 1e-9, delta=1e-20)

    def test_rising_output(self):
        waves = edge_waves([(0, VDD), (1.0e-9, VDD), (1.1e-9, 0)], [(0, 0), (1.02e-9, 0), (1.22e-9, VDD)])
        into, delay, slew, energy = characterise.edge_figures(waves, Window(self.rise, 1e-9, 100e-12, 2.5e-9),
                                                              VDD, "A")
        self.assertAlmostEqual(delay, 1.12e-9 - 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(slew, 0.6 * 200e-12, delta=1e-15)
        self.assertAlmostEqual(energy, VDD * 3e-6 * 1.5e-9, delta=1e-20)

    def test_settled_just_inside(self):
        characterise.edge_figures(self.falling(0.049 * VDD), Window(self.fall, 1e-9, 100e-12, 2e-9), VDD, "A")

    def test_settled_just_outside(self):
        with self.assertRaisesRegex(CharError, "at the end of the window"):
            characterise.edge_figures(self.falling(0.051 * VDD), Window(self.fall, 1e-9, 100e-12, 2e-9), VDD, "A")

    def test_no_output_edge(self):
        waves = edge_waves([(0, 0), (1.0e-9, 0), (1.1e-9, VDD)], [(0, VDD), (3e-9, VDD)])
        with self.assertRaisesRegex(CharError, "does not cross"):
            characterise.edge_figures(waves, Window(self.fall, 1e-9, 100e-12, 2e-9), VDD, "A")


# DISABLE
class Disables(unittest.TestCase):
    # The input falls over 1.00 to 1.10 ns. The held current of 100 uA falls linearly from 1.06 ns over 0.1 ns.
    event = Event("A", 0, {"A": 1, "B": 1}, {"A": 0, "B": 1}, 0, "z")
    window = Window(event, 1e-9, 100e-12, 3e-9)

    def delay(self, current_points):
        time = np.linspace(0.0, 3e-9, 3001)
        waves = {"time": time, "v(in_a)": ramp(time, [(0, VDD), (1.0e-9, VDD), (1.1e-9, 0)]),
                 "i(vpull)": ramp(time, current_points)}
        return characterise.disable_delay(waves, self.window, VDD)

    def test_linear_fall(self):
        delay = self.delay([(0, -100e-6), (1.06e-9, -100e-6), (1.16e-9, 0)])
        self.assertAlmostEqual(delay, 1.15e-9 - 1.05e-9, delta=1e-15)

    def test_stays_above(self):
        with self.assertRaisesRegex(CharError, "still driven"):
            self.delay([(0, -100e-6), (1.06e-9, -100e-6), (1.16e-9, -20e-6)])

    def test_just_short_of_the_share(self):
        with self.assertRaisesRegex(CharError, "still driven"):
            self.delay([(0, -100e-6), (1.06e-9, -100e-6), (1.16e-9, -10.1e-6)])

    def test_just_past_the_share(self):
        delay = self.delay([(0, -100e-6), (1.06e-9, -100e-6), (1.16e-9, -9.9e-6)])
        self.assertAlmostEqual(delay, 1.06e-9 + 0.1e-9 * 90 / 90.1 - 1.05e-9, delta=1e-15)

    def test_driven_again(self):
        with self.assertRaisesRegex(CharError, "driven again"):
            self.delay([(0, -100e-6), (1.06e-9, -100e-6), (1.16e-9, 0), (2e-9, 0), (2.5e-9, -100e-6)])

    def test_no_held_current(self):
        with self.assertRaisesRegex(CharError, "no held current"):
            self.delay([(0, 0), (3e-9, 0)])


# STANDING STARTS
class StandingSchedules(unittest.TestCase):
    def setUp(self):
        self.cell = characterise.Cell("kr408__ce2_1", {"output": "Y", "function": "!A", "three_state": "A^B"},
                                      CE2_PORTS)

    def event(self, pin, edge, before):
        return next(event for event in self.cell.events()
                    if event.pin == pin and event.edge == edge and event.before == before)

    def test_enable_held_at_the_rail_it_leaves(self):
        event = self.event("A", 1, {"A": 0, "B": 1})
        plan = characterise.standing_schedule(self.cell, event, 50e-12, 1e-9, VDD)
        window, = plan.windows
        self.assertEqual(plan.sources["A"][0], (0.0, 0.0))
        self.assertEqual(plan.sources["B"], [(0.0, VDD)])
        self.assertEqual(plan.pull_level, [(0.0, VDD)])
        self.assertEqual(plan.pull[0], (0.0, 1.0))
        self.assertEqual(plan.pull[-1][1], 0.0)
        self.assertAlmostEqual(window.start - plan.pull[-1][0], characterise.PULL_GAP)
        self.assertTrue(np.allclose(ramp([window.start, window.start + window.ramp], plan.sources["A"]), [0.0, VDD]))
        self.assertAlmostEqual(window.ramp, 50e-12 / 0.6)
        self.assertAlmostEqual(plan.stop, window.end)
        self.assertAlmostEqual(window.end, window.start + window.ramp + 1e-9)

    def test_rising_output_held_low(self):
        event = self.event("B", 0, {"A": 0, "B": 1})
        plan = characterise.standing_schedule(self.cell, event, 50e-12, 1e-9, VDD)
        self.assertEqual(plan.pull_level, [(0.0, 0.0)])
        self.assertEqual(plan.sources["A"], [(0.0, 0.0)])

    def test_disable_held_at_mid_rail(self):
        event = self.event("B", 1, {"A": 0, "B": 0})
        plan = characterise.standing_schedule(self.cell, event, 50e-12, 1e-9, VDD)
        window, = plan.windows
        self.assertEqual((plan.pull, plan.pull_level), ([(0.0, 1.0)], [(0.0, VDD / 2)]))
        self.assertEqual(plan.sources["A"], [(0.0, 0.0)])
        self.assertEqual(plan.sources["B"][0], (0.0, 0.0))
        self.assertGreater(window.start, 0.0)

    def test_combinational_edge_has_no_standing_start(self):
        cell = characterise.Cell("kr408__inv_1", {"output": "Y", "function": "!A"},
                                 ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        with self.assertRaisesRegex(CharError, "has no standing start"):
            characterise.standing_schedule(cell, cell.events()[0], 50e-12, 1e-9, VDD)

    def test_every_enable_and_disable_runs_from_both_starts(self):
        slews, loads = [10e-12, 50e-12], [1e-15, 5e-15]
        runs = characterise.plans(self.cell, {}, slews, loads, VDD)
        grid = [run for run in runs if run.name.startswith("grid_")]
        disables = [run for run in runs if run.name.startswith("disable_")]
        self.assertEqual(len(grid), 4 * (1 + 4))
        self.assertEqual(len(disables), 2 * (1 + 4))
        for i, j in itertools.product(range(2), range(2)):
            standing = [run.schedule.windows[0].event for run in grid if run.standing and run.index == (i, j)]
            self.assertEqual(sorted((event.pin, event.edge) for event in standing),
                             [("A", 0), ("A", 1), ("B", 0), ("B", 1)])
            self.assertTrue(all(event.kind == "three_state_enable" for event in standing))
        for i in range(2):
            standing = [run.schedule.windows[0].event for run in disables if run.standing and run.index == (i,)]
            self.assertEqual(len(standing), 4)
            self.assertTrue(all(event.kind == "three_state_disable" for event in standing))

    def test_combinational_cell_has_one_start(self):
        cell = characterise.Cell("kr408__inv_1", {"output": "Y", "function": "!A"},
                                 ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        runs = characterise.plans(cell, {}, [10e-12], [1e-15], VDD)
        self.assertEqual([run.name for run in runs], ["grid_0_0", "capacitance"])


class SlowerStart(unittest.TestCase):
    """measure() on made-up waves in which each edge takes the delay of its start."""

    slews, loads = [10e-12, 50e-12], [1e-15, 5e-15]
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": VDD, "temp": 25}

    def setUp(self):
        self.cell = characterise.Cell("kr408__ce2_1", {"output": "Y", "function": "!A", "three_state": "A^B"},
                                      CE2_PORTS)
        self.runs = characterise.plans(self.cell, {}, self.slews, self.loads, VDD)

    def waves(self, run, delays):
        plan = run.schedule
        time = np.arange(0.0, plan.stop + 0.5e-12, 1e-12)
        waves = {"time": time, "i(vvpwr)": np.zeros_like(time), "i(vvpb)": np.zeros_like(time)}
        for pin in self.cell.inputs:
            waves[f"v(in_{pin.lower()})"] = ramp(time, plan.sources[pin])
            waves[f"i(v{pin.lower()})"] = np.zeros_like(time)
        output, held = [(0.0, 0.0)], [(0.0, 0.0)]
        for window in plan.windows:
            event = window.event
            middle = window.start + window.ramp / 2 + delays[run.standing]
            if event.kind == "three_state_disable":
                held += [(window.start - 20e-12, 1e-4), (middle - 5e-12, 1e-4), (middle + 5e-12, 0.0),
                         (window.end, 0.0)]
            elif event.kind == "three_state_enable":
                left, right = VDD * (1 - event.out_after), VDD * event.out_after
                output += [(window.start, left), (middle - 10e-12, left), (middle + 10e-12, right),
                           (window.end, right)]
        waves["v(out)"] = ramp(time, output)
        waves["i(vpull)"] = ramp(time, held)
        return waves

    def measured(self, delays):
        waves = {run.name: self.waves(run, delays) for run in self.runs}
        leak = "\n".join(f"leak{number} = 1e-12" for number in range(4))
        with mock.patch.object(characterise, "plans", return_value=self.runs), \
                mock.patch.object(characterise, "deck_text", return_value="deck\n"), \
                mock.patch.object(characterise, "run_ngspice", return_value=(leak, 0.0)), \
                mock.patch.object(characterise, "read_waves", side_effect=lambda path: waves[path.stem]):
            return characterise.measure(self.cell, {"netlist": "none.spice"}, self.corner, self.slews, self.loads,
                                        Path("work"), "pdk")

    def check(self, delays):
        slower = max(delays.values())
        result = self.measured(delays)
        for choices in result["arcs"].values():
            self.assertEqual(sorted(id(event) for event, _ in choices)[::2],
                             sorted(id(event) for event, _ in choices)[1::2])
            delay, _, _ = characterise.chosen_tables(choices, self.slews, self.loads, VDD, True)
            self.assertTrue(np.allclose(delay, slower * 1e9, atol=1e-6), delay)
        lines = characterise.disable_lines(self.cell, result["disables"], [slew * 1e9 for slew in self.slews])
        values = [line for line in lines if "values(" in line and "," in line]
        self.assertEqual(len(values), 4)
        for line in values:
            found = [float(item) for item in re.search(r'values\("(.*)"\)', line).group(1).split(",")]
            # The held current falls to a tenth 4 ps past the middle of its 10 ps fall.
            self.assertTrue(np.allclose(found, (slower + 4e-12) * 1e9, atol=1e-6), line)

    def test_standing_start_slower(self):
        self.check({False: 30e-12, True: 50e-12})

    def test_sequence_start_slower(self):
        self.check({False: 50e-12, True: 30e-12})


# SIDE STATES
class ChosenTables(unittest.TestCase):
    slews, loads = [10e-12, 100e-12], [1e-16, 1e-15]
    # The first state is slower at (0, 0) and (1, 1), the second at (0, 1) and (1, 0).
    first = {(0, 0): (50e-12, 20e-12, 3e-15), (0, 1): (60e-12, 21e-12, 4e-15),
             (1, 0): (70e-12, 22e-12, 5e-15), (1, 1): (90e-12, 23e-12, 6e-15)}
    second = {(0, 0): (40e-12, 30e-12, 7e-15), (0, 1): (65e-12, 31e-12, 8e-15),
              (1, 0): (75e-12, 32e-12, 9e-15), (1, 1): (85e-12, 33e-12, 10e-15)}
    delay = [[0.050, 0.065], [0.075, 0.090]]
    slew = [[0.020, 0.031], [0.032, 0.023]]
    energy = [[3e-3, 8e-3], [9e-3, 6e-3]]

    def choices(self, out_after):
        events = [Event("A", 1 - out_after, {"A": out_after, "B": side}, {"A": 1 - out_after, "B": side},
                        1 - out_after, out_after) for side in (0, 1)]
        return [(events[0], self.first), (events[1], self.second)]

    def check(self, out_after, loaded):
        for order in (1, -1):
            with self.subTest(order=order):
                delay, slew, energy = characterise.chosen_tables(self.choices(out_after)[::order], self.slews,
                                                                 self.loads, VDD, True)
                for i, j in itertools.product(range(2), range(2)):
                    self.assertAlmostEqual(delay[i, j], self.delay[i][j], places=12)
                    self.assertAlmostEqual(slew[i, j], self.slew[i][j], places=12)
                    taken = self.loads[j] * VDD ** 2 * 1e12 if loaded else 0.0
                    self.assertAlmostEqual(energy[i, j], self.energy[i][j] - taken, places=12)

    def test_rise_less_load_energy(self):
        self.check(1, True)

    def test_fall_keeps_energy(self):
        self.check(0, False)


# FILES
class Waves(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "grid_0_0.dat"

    def tearDown(self):
        self.folder.cleanup()

    def read(self, text):
        self.path.write_text(text)
        return characterise.read_waves(self.path)

    def test_good(self):
        waves = self.read("time v(out)\n0 1.8\n1e-9 0.9\n")
        self.assertEqual(list(waves), ["time", "v(out)"])
        self.assertEqual(list(waves["v(out)"]), [1.8, 0.9])

    def test_garbled_number(self):
        with self.assertRaisesRegex(CharError, "unparsed line"):
            self.read("time v(out)\n0 1.8\n1e-9 0.9x\n")

    def test_short_line(self):
        with self.assertRaisesRegex(CharError, "1 fields where the header has 2"):
            self.read("time v(out)\n0 1.8\n1e-9\n")

    def test_missing_file(self):
        with self.assertRaisesRegex(CharError, "ngspice wrote no"):
            characterise.read_waves(self.path)

    def test_empty_file(self):
        with self.assertRaisesRegex(CharError, "is empty"):
            self.read("")

    def test_header_only(self):
        with self.assertRaisesRegex(CharError, "fewer than two points"):
            self.read("time v(out)\n")

    def test_not_finite(self):
        for value in ("nan", "inf", "-inf"):
            with self.subTest(value=value), self.assertRaisesRegex(CharError, "not finite"):
                self.read(f"time v(out)\n0 1.8\n1e-9 {value}\n")


# NGSPICE
class FakeNgspice(unittest.TestCase):
    """A script called ngspice first on PATH, and a kit folder that holds only an empty model file."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "bin").mkdir()
        models = self.root / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
        models.parent.mkdir(parents=True)
        models.write_text("* empty\n")
        patcher = mock.patch.dict(os.environ, {"PATH": f"{self.root / 'bin'}{os.pathsep}{os.environ['PATH']}",
                                               "PDK_ROOT": str(self.root / "pdk")})
        patcher.start()
        self.addCleanup(patcher.stop)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, body):
        script = self.root / "bin/ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)


class RunNgspice(FakeNgspice):
    def test_exit_status(self):
        self.fake("exit 1")
        with self.assertRaisesRegex(CharError, r"ngspice failed \(exit 1\)"):
            characterise.run_ngspice("deck\n", self.root / "work")

    def test_error_line(self):
        self.fake('echo "Error: unknown subckt: xdut"\nexit 0')
        with self.assertRaisesRegex(CharError, "ngspice failed \\(Error: unknown subckt"):
            characterise.run_ngspice("deck\n", self.root / "work")

    def test_killed(self):
        self.fake("kill -9 $$")
        with self.assertRaisesRegex(CharError, r"ngspice failed \(signal 9\)"):
            characterise.run_ngspice("deck\n", self.root / "work")

    def test_slow_run_is_waited_for(self):
        self.fake("sleep 2\necho leak0 = 1e-12")
        text, _ = characterise.run_ngspice("deck\n", self.root / "work")
        self.assertIn("leak0 = 1e-12", text)

    def test_cpu_time_of_the_child(self):
        self.fake("i=0\nwhile [ $i -lt 200000 ]; do i=$((i + 1)); done\necho leak0 = 1e-12")
        _, cpu = characterise.run_ngspice("deck\n", self.root / "work")
        self.assertGreater(cpu, 0.01)

    def test_clean_run(self):
        self.fake("echo leak0 = 1e-12")
        text, _ = characterise.run_ngspice("deck\n", self.root / "work")
        self.assertIn("leak0 = 1e-12", text)
        self.assertTrue((self.root / "work/.spiceinit").is_file())

    def test_missing_waves(self):
        self.fake("echo leak0 = 1e-12\necho leak1 = 2e-12")
        cell = characterise.Cell("kr408__inv_1", {"output": "Y", "function": "!A"},
                                 ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        netlist = self.root / "kr408__inv_1.spice"
        netlist.write_text(INVERTER_NETLIST)
        corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": VDD, "temp": 25}
        with self.assertRaisesRegex(CharError, r"ngspice wrote no .*\.dat"):
            characterise.measure(cell, {"netlist": str(netlist)}, corner, [10e-12, 50e-12], [1e-15, 5e-15],
                                 self.root / "work", str(self.root / "pdk"))

    def test_stale_waves(self):
        self.fake("echo leak0 = 1e-12\necho leak1 = 2e-12")
        (self.root / "work").mkdir()
        (self.root / "work/grid_0_0.dat").write_text("time v(out)\n0 1.8\n1e-9 0\n")
        characterise.run_ngspice("deck\n", self.root / "work")
        with self.assertRaisesRegex(CharError, "ngspice wrote no"):
            characterise.read_waves(self.root / "work/grid_0_0.dat")



# TRANSIENTS
class Transients(FakeNgspice):
    corner = {"name": "tt_025C_1v80", "process": "tt", "vdd": VDD, "temp": 25}

    def setUp(self):
        super().setUp()
        self.cell = characterise.Cell("kr408__inv_1", {"output": "Y", "function": "!A"},
                                      ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        # The sharper slew sets a step under the limit, the slower one a step at it.
        self.runs = characterise.plans(self.cell, {}, [10e-12, 1.5e-9], [1e-15, 5e-15], VDD)

    def deck(self):
        return characterise.deck_text(self.cell, self.root / "kr408__inv_1.spice", self.corner, self.runs,
                                      str(self.root / "pdk"), self.cell.states())

    def test_every_transient_is_bounded(self):
        lines = [line.split() for line in self.deck().splitlines() if line.startswith("tran ")]
        self.assertEqual(len(lines), len(self.runs))
        steps = set()
        for fields, run in zip(lines, self.runs):
            self.assertEqual(len(fields), 5, fields)
            self.assertAlmostEqual(float(fields[2]), run.schedule.stop, delta=run.schedule.stop * 1e-5)
            self.assertLessEqual(float(fields[4]), 10e-12)
            steps.add(float(fields[4]))
        self.assertEqual(steps, {1e-12, 10e-12})

    def test_step_at_the_limit(self):
        self.runs[0].step = 10e-12
        self.assertIn(f"tran 1p {self.runs[0].schedule.stop:.6g} 0 1e-11\n", self.deck())

    def test_step_just_past_the_limit(self):
        self.runs[0].step = 10.01e-12
        with self.assertRaisesRegex(CharError, "grid_0_0 has a largest step of 10.01 ps, over 10 ps"):
            self.deck()

    def test_no_step(self):
        for step in (None, 0.0, -1e-12, float("nan"), "10p"):
            self.runs[0].step = step
            with self.subTest(step=step), self.assertRaisesRegex(CharError, "grid_0_0 has no largest step"):
                self.deck()

    def test_no_stop(self):
        for stop in (None, 0.0, -1e-9, float("inf"), "8n"):
            self.runs[-1].schedule.stop = stop
            with self.subTest(stop=stop), self.assertRaisesRegex(CharError, "capacitance has no stop time"):
                self.deck()

# CONFIGURATION
class Configuration(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "limits.toml").write_text(LIMITS)

    def tearDown(self):
        self.folder.cleanup()

    def config(self, text):
        path = self.root / "config.toml"
        path.write_text(text)
        return path

    def head(self, slews="[0.01, 0.05]"):
        return (f'library = "kr408"\nnetlist = "{self.root}/{{cell}}.spice"\nlef = "{self.root}/{{cell}}.lef"\n'
                f"slews_ns = {slews}\n")

    def load(self, text):
        return characterise.load_config(self.config(text), self.root / "limits.toml")

    def run_main(self, text, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), "--config", str(self.config(text)),
                               "--limits", str(self.root / "limits.toml"), "--out", str(self.root / "out"),
                               "--work", str(self.root / "work"), *arguments],
                              capture_output=True, text=True, cwd=ROOT)

    def test_good(self):
        config, corners, slews = self.load(self.head() + INVERTER_ENTRY)
        self.assertEqual(list(corners), ["tt_025C_1v80"])
        self.assertTrue(np.allclose(slews, [0.01e-9, 0.05e-9], rtol=1e-12, atol=0))

    def test_loads_falling(self):
        with self.assertRaisesRegex(CharError, "loads_pf of kr408__inv_1 must rise"):
            self.load(self.head() + INVERTER_ENTRY.replace("[0.0005, 0.0025]", "[0.0025, 0.0005]"))

    def test_loads_repeated(self):
        with self.assertRaisesRegex(CharError, "must rise"):
            self.load(self.head() + INVERTER_ENTRY.replace("[0.0005, 0.0025]", "[0.0005, 0.0005]"))

    def test_loads_from_zero(self):
        with self.assertRaisesRegex(CharError, "must rise, above zero"):
            self.load(self.head() + INVERTER_ENTRY.replace("[0.0005, 0.0025]", "[0, 0.0025]"))

    def test_slews_falling(self):
        with self.assertRaisesRegex(CharError, "slews_ns must rise"):
            self.load(self.head("[0.05, 0.01]") + INVERTER_ENTRY)

    def test_function_without_loads(self):
        with self.assertRaisesRegex(CharError, "has a function and no loads_pf"):
            self.load(self.head() + INVERTER_ENTRY.replace("loads_pf = [0.0005, 0.0025]\n", ""))

    def test_missing_key(self):
        for key in ("library", "slews_ns"):
            text = "\n".join(line for line in (self.head() + INVERTER_ENTRY).splitlines()
                             if not line.startswith(key))
            with self.subTest(key=key), self.assertRaisesRegex(CharError, f"has no {key}"):
                self.load(text)
        with self.assertRaisesRegex(CharError, "has no cell"):
            self.load(self.head())

    def test_limits_without_corners(self):
        (self.root / "limits.toml").write_text("[other]\nname = 1\n")
        with self.assertRaisesRegex(CharError, "cannot read the configuration"):
            self.load(self.head() + INVERTER_ENTRY)

    def test_garbled_toml(self):
        with self.assertRaisesRegex(CharError, "cannot read the configuration"):
            self.load(self.head() + "[cell.kr408__inv_1\n")

    def test_unknown_corner(self):
        with self.assertRaisesRegex(CharError, "no corner nokit_corner"):
            characterise.main(["--config", str(self.config(self.head() + FILL_ENTRY)),
                               "--limits", str(self.root / "limits.toml"), "--corners", "nokit_corner",
                               "--out", str(self.root / "out")])
        result = self.run_main(self.head() + FILL_ENTRY, "--corners", "nokit_corner")
        self.assertEqual(result.returncode, 1)
        self.assertIn("characterise: no corner nokit_corner", result.stderr)

    def test_unknown_cell(self):
        result = self.run_main(self.head() + FILL_ENTRY, "--corners", "tt_025C_1v80", "--cells", "kr408__inv_9")
        self.assertEqual(result.returncode, 1)
        self.assertIn("characterise: no cell kr408__inv_9", result.stderr)

    def test_missing_netlist_key(self):
        (self.root / "kr408__fill_1.lef").write_text(LEF)
        text = "\n".join(line for line in self.head().splitlines() if not line.startswith("netlist"))
        result = self.run_main(text + "\n" + INVERTER_ENTRY, "--corners", "tt_025C_1v80")
        self.assertEqual(result.returncode, 1)
        self.assertIn("characterise: ", result.stderr)
        self.assertNotIn("Traceback", result.stderr)

    def test_garbled_slew(self):
        with self.assertRaises(CharError):
            self.load(self.head('["a", "b"]') + INVERTER_ENTRY)

    def test_missing_lef_key(self):
        text = "\n".join(line for line in self.head().splitlines() if not line.startswith("lef"))
        with self.assertRaisesRegex(CharError, "has no lef"):
            self.load(text + "\n" + INVERTER_ENTRY)

    def test_garbled_load(self):
        with self.assertRaisesRegex(CharError, "loads_pf of kr408__inv_1"):
            self.load(self.head() + INVERTER_ENTRY.replace("0.0005", '"x"'))


# LIBERTY FILE
class Main(FakeNgspice):
    def run_main(self, entries, netlist="kr408__inv_1"):
        (self.root / f"{netlist}.spice").write_text(INVERTER_NETLIST)
        for cell in ("kr408__inv_1", "kr408__fill_1"):
            (self.root / f"{cell}.lef").write_text(LEF)
        (self.root / "limits.toml").write_text(LIMITS)
        config = self.root / "config.toml"
        config.write_text(f'library = "kr408"\nnetlist = "{self.root}/{{cell}}.spice"\n'
                          f'lef = "{self.root}/{{cell}}.lef"\nslews_ns = [0.01, 0.05]\n' + entries)
        with contextlib.redirect_stdout(io.StringIO()):
            return characterise.main(["--config", str(config), "--limits", str(self.root / "limits.toml"),
                                      "--corners", "tt_025C_1v80", "--out", str(self.root / "out"),
                                      "--work", str(self.root / "work"), "--jobs", "2"])

    def written(self):
        return sorted(path.name for path in (self.root / "out").glob("*"))

    def test_failed_cell_writes_nothing(self):
        self.fake("exit 1")
        with self.assertRaisesRegex(CharError, r"kr408__inv_1 at tt_025C_1v80: ngspice failed \(exit 1\)"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_killed_cell_writes_nothing(self):
        self.fake("kill -9 $$")
        with self.assertRaisesRegex(CharError, r"kr408__inv_1 at tt_025C_1v80: ngspice failed \(signal 9\)"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_erroring_cell_writes_nothing(self):
        self.fake('echo "Error: unknown subckt: xdut"\necho leak0 = 1e-12\necho leak1 = 2e-12\nexit 0')
        with self.assertRaisesRegex(CharError, "kr408__inv_1 at tt_025C_1v80: ngspice failed \\(Error: unknown"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_unparsed_value_writes_nothing(self):
        self.fake("echo leak0 = 1e-12\necho leak1 = garbled")
        with self.assertRaisesRegex(CharError, "kr408__inv_1 at tt_025C_1v80: ngspice gave no number for leak1"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_missing_value_writes_nothing(self):
        self.fake("echo leak0 = 1e-12")
        with self.assertRaisesRegex(CharError, "kr408__inv_1 at tt_025C_1v80: ngspice gave no value for leak1"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_cell_not_in_its_netlist_writes_nothing(self):
        self.fake("echo leak0 = 1e-12\necho leak1 = 2e-12")
        with self.assertRaisesRegex(CharError, "no .subckt kr408__buf_1 in .*kr408__buf_1.spice"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY.replace("kr408__inv_1", "kr408__buf_1"), netlist="kr408__buf_1")
        self.assertEqual(self.written(), [])

    def test_unparsed_waves_write_nothing(self):
        self.fake('echo leak0 = 1e-12\necho leak1 = 2e-12\nprintf "time v(out)\\n0 1.8\\n1e-9 0.9x\\n" > grid_0_0.dat')
        with self.assertRaisesRegex(CharError, "kr408__inv_1 at tt_025C_1v80: .*grid_0_0.dat:3: unparsed line"):
            self.run_main(FILL_ENTRY + INVERTER_ENTRY)
        self.assertEqual(self.written(), [])

    def test_every_cell_succeeds(self):
        self.fake("exit 1")
        self.assertEqual(self.run_main(FILL_ENTRY), 0)
        self.assertEqual(self.written(), ["kr408__tt_025C_1v80.lib"])
        text = (self.root / "out/kr408__tt_025C_1v80.lib").read_text()
        self.assertIn('cell ("kr408__fill_1")', text)
        self.assertIn("area : 1.8768;", text)


if __name__ == "__main__":
    unittest.main()
