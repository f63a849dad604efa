#!/usr/bin/env python3
"""Liberty tables of the kr408 cells from ngspice, on the netlists that signoff extract writes."""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import spice
from spice import SPICEINIT, SpiceError, ngspice_failure, read_measures

SUPPLIES = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
SLEW_LOW, SLEW_HIGH, DELAY_AT = 0.2, 0.8, 0.5
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)
SET_RAMP = 20e-12           # edges that only set up a state
PULL = 0.5e-9               # a floating output is pulled to the other rail before it is enabled
PULL_GAP = 20e-12
LEAD = 0.3e-9
SETTLED = 0.05              # share of the swing left at the end of every window
LARGEST_STEP = 10e-12       # of every transient
DISABLE_SHARE = 0.1         # a disabled output carries this share of its held current


class CharError(Exception):
    pass


# EXPRESSIONS
# Liberty's operators, tightest first: ! and postfix ', then ^, then & * and a space, then | and +.
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def tokens(text):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        name, constant, symbol = match.groups()
        if symbol and symbol not in "!'&*|+^()":
            raise CharError(f"expression {text!r}: unknown operator {symbol!r}")
        space = match.group(0)[:1].isspace() and found
        if space and found[-1] not in ("!", "&", "*", "|", "+", "^", "(") and (name or constant or symbol in "!("):
            found.append("&")
        found.append(name or constant or symbol)
        at = match.end()
    return found


class Expression:
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        if not self.items:
            raise CharError("empty expression")
        self.at = 0
        self.tree = self.parse_or()
        if self.at != len(self.items):
            raise CharError(f"expression {text!r}: unexpected {self.items[self.at]!r}")
        del self.items, self.at

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise CharError(f"expression {self.text!r} ends too soon")
        self.at += 1
        return item

    def parse_or(self):
        node = self.parse_and()
        while self.peek() in ("|", "+"):
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while self.peek() in ("&", "*"):
            self.take()
            node = ("and", node, self.parse_xor())
        return node

    def parse_xor(self):
        node = self.parse_not()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.parse_not())
        return node

    def parse_not(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.parse_not())
        item = self.take()
        if item == "(":
            node = self.parse_or()
            if self.take() != ")":
                raise CharError(f"expression {self.text!r}: unbalanced parentheses")
        elif item in ("0", "1"):
            node = ("const", int(item))
        elif re.fullmatch(r"[A-Za-z_]\w*", item):
            node = ("pin", item)
        else:
            raise CharError(f"expression {self.text!r}: unexpected {item!r}")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def pins(self, node=None):
        node = node or self.tree
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self.pins(child) for child in node[1:]))

    def value(self, levels, node=None):
        node = node or self.tree
        kind = node[0]
        if kind == "pin":
            if node[1] not in levels:
                raise CharError(f"expression {self.text!r} names {node[1]}, which is no input")
            return levels[node[1]]
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self.value(levels, node[1])
        left, right = self.value(levels, node[1]), self.value(levels, node[2])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


# CELL MODEL
@dataclass
class Event:
    pin: str
    edge: int                      # 1 rising, 0 falling
    before: dict
    after: dict
    out_before: object             # 0, 1 or "z"
    out_after: object

    @property
    def kind(self):
        if self.out_before == self.out_after:
            return None
        if self.out_before == "z":
            return "three_state_enable"
        if self.out_after == "z":
            return "three_state_disable"
        return "combinational"

    @property
    def out_edge(self):
        """Liberty's edge: a disable is a rise from 0 and a fall from 1."""
        if self.kind == "three_state_disable":
            return 1 - self.out_before
        return self.out_after

    def side(self):
        return {pin: level for pin, level in self.before.items() if pin != self.pin}


class Cell:
    def __init__(self, name, entry, ports):
        self.name = name
        self.ports = ports
        signals = [port for port in ports if port not in SUPPLIES]
        self.output = entry.get("output")
        self.function = Expression(entry["function"]) if "function" in entry else None
        self.three_state = Expression(entry["three_state"]) if "three_state" in entry else None
        if self.function is None:
            if signals:
                raise CharError(f"{name}: ports {' '.join(signals)} but no function")
            self.inputs, self.followers = [], {}
            return
        if self.output not in signals:
            raise CharError(f"{name}: output {self.output} is no port of the netlist")
        self.inputs = [port for port in signals if port != self.output]
        self.followers = {pin: Expression(text) for pin, text in entry.get("legal", {}).items()}
        for pin, rule in self.followers.items():
            if pin not in self.inputs or rule.pins() & set(self.followers):
                raise CharError(f"{name}: legal pin {pin} must be an input that follows independent inputs")
        self.free = [pin for pin in self.inputs if pin not in self.followers]
        used = self.function.pins() | (self.three_state.pins() if self.three_state else set())
        if used - set(self.inputs):
            raise CharError(f"{name}: the function names {' '.join(sorted(used - set(self.inputs)))}, which are no inputs")

    def levels(self, free):
        levels = dict(free)
        for pin, rule in self.followers.items():
            levels[pin] = rule.value(free)
        return levels

    def out(self, free):
        levels = self.levels(free)
        if self.three_state and self.three_state.value(levels):
            return "z"
        return self.function.value(levels)

    def states(self):
        return [dict(zip(self.free, bits)) for bits in itertools.product((0, 1), repeat=len(self.free))]

    def events(self):
        found = []
        for state in self.states():
            for pin in self.free:
                if state[pin] == 0:
                    for before, after, edge in ((state, {**state, pin: 1}, 1), ({**state, pin: 1}, state, 0)):
                        found.append(Event(pin, edge, before, after, self.out(before), self.out(after)))
        return found

    def moved(self, pin):
        """The pins that switch when an independent pin does, with their sense."""
        pins = [(pin, 1)]
        for follower, rule in self.followers.items():
            if pin in rule.pins():
                low, high = (rule.value({**{other: 0 for other in self.free}, pin: level}) for level in (0, 1))
                if low == high:
                    raise CharError(f"{self.name}: {follower} does not follow {pin} alone")
                pins.append((follower, 1 if high > low else -1))
        return pins


def when_text(cell, levels):
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in cell.inputs if pin in levels)


# SCHEDULE
@dataclass
class Window:
    event: Event
    start: float                   # the measured edge starts here
    ramp: float
    end: float
    pulled: bool = False


@dataclass
class Schedule:
    sources: dict = field(default_factory=dict)   # pin -> [(time, volts)]
    pull: list = field(default_factory=list)      # [(time, control volts)]
    pull_level: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    stop: float = None


def approach(cell, before, rail):
    """States from one that drives the output to rail, one pin at a time, to before, never driving the other rail.

    An enabled output then leaves the rail as it does in a Muller cycle, with its inner nodes charged by the cell.
    """
    candidates = [state for state in cell.states() if cell.out(state) == rail]
    candidates.sort(key=lambda state: (sum(state[pin] != before[pin] for pin in cell.free),
                                       [state[pin] for pin in cell.free]))
    for start in candidates:
        moved = [pin for pin in cell.free if start[pin] != before[pin]]
        for order in itertools.permutations(moved):
            path, state = [start], dict(start)
            for pin in order:
                state = {**state, pin: before[pin]}
                path.append(state)
            if all(cell.out(step) in (rail, "z") for step in path[1:-1]):
                return path
    raise CharError(f"{cell.name}: no input sequence drives {cell.output} to {rail} and then leaves it there "
                    f"at {when_text(cell, cell.levels(before))}")


def schedule(cell, events, slew, settle, vdd, pull_enabled=True):
    levels = cell.levels(events[0].before)
    plan = Schedule()
    plan.sources = {pin: [(0.0, vdd * levels[pin])] for pin in cell.inputs}
    plan.pull, plan.pull_level = [(0.0, 0.0)], [(0.0, 0.0)]
    now = LEAD
    ramp = slew * RAMP_PER_SLEW

    def move(pin, level, start, length):
        points = plan.sources[pin]
        if points[-1][1] != vdd * level:
            points += [(start, points[-1][1]), (start + length, vdd * level)]

    for event in events:
        wanted = cell.levels(event.before)
        path = [event.before]
        if event.kind == "three_state_enable":
            path = approach(cell, event.before, 1 - event.out_after)
        for state in path:
            step = cell.levels(state)
            if step != levels:
                for pin in cell.inputs:
                    move(pin, step[pin], now, SET_RAMP)
                now += SET_RAMP + settle
                levels = step
        # The pull then only restores what coupling and charge sharing took from the held rail.
        pulled = pull_enabled and event.kind == "three_state_enable"
        if pulled:
            rail = vdd * (1 - event.out_after)
            plan.pull_level += [(now, plan.pull_level[-1][1]), (now + SET_RAMP, rail)]
            plan.pull += [(now + SET_RAMP, 0.0), (now + 2 * SET_RAMP, 1.0),
                          (now + PULL, 1.0), (now + PULL + SET_RAMP, 0.0)]
            now += PULL + SET_RAMP + PULL_GAP
        after = cell.levels(event.after)
        for pin in cell.inputs:
            if after[pin] != wanted[pin]:
                move(pin, after[pin], now, ramp)
        plan.windows.append(Window(event, now, ramp, now + ramp + settle, pulled))
        now += ramp + settle
        levels = after
    plan.stop = now
    return plan


def standing_schedule(cell, event, slew, settle, vdd):
    """One edge of an enable or disable arc from the standing state of its side state.

    The inputs start at the side state and the pull holds the output, so the transient's operating point at
    t = 0 is where the inner nodes drift while the cell waits there, which no input sequence reaches in time.
    """
    before, after = cell.levels(event.before), cell.levels(event.after)
    plan = Schedule()
    plan.sources = {pin: [(0.0, vdd * before[pin])] for pin in cell.inputs}
    if event.kind == "three_state_enable":
        plan.pull_level = [(0.0, vdd * (1 - event.out_after))]
        plan.pull = [(0.0, 1.0), (LEAD, 1.0), (LEAD + SET_RAMP, 0.0)]
        now = LEAD + SET_RAMP + PULL_GAP
    elif event.kind == "three_state_disable":
        plan.pull, plan.pull_level = [(0.0, 1.0)], [(0.0, vdd / 2)]
        now = LEAD
    else:
        raise CharError(f"{cell.name}: {event.pin} {event.kind} has no standing start")
    ramp = slew * RAMP_PER_SLEW
    for pin in cell.inputs:
        if after[pin] != before[pin]:
            plan.sources[pin] += [(now, vdd * before[pin]), (now + ramp, vdd * after[pin])]
    plan.windows.append(Window(event, now, ramp, now + ramp + settle, event.kind == "three_state_enable"))
    plan.stop = now + ramp + settle
    return plan


def pwl(points):
    return " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)


# DECK
def models_lines(process, pdk_root):
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise CharError(f"no device models at {library}")
    return [f'.lib "{library}" {process}']


@dataclass
class Run:
    name: str                      # the data file
    load: float
    slew: float
    schedule: Schedule
    hold: str                      # "events", "mid" or "sweep"
    step: float = None             # largest time step
    index: tuple = ()              # slew and load of a grid run, slew of a disable run
    standing: bool = False         # started from the side state's operating point


def positive(value):
    return isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def tran_line(cell, run):
    """The transient of one run, bounded by its stop time and its largest step."""
    if not positive(run.schedule.stop):
        raise CharError(f"{cell.name}: transient {run.name} has no stop time")
    if not positive(run.step):
        raise CharError(f"{cell.name}: transient {run.name} has no largest step")
    if run.step > LARGEST_STEP:
        raise CharError(f"{cell.name}: transient {run.name} has a largest step of {run.step * 1e12:.4g} ps, "
                        f"over {LARGEST_STEP * 1e12:.4g} ps")
    return f"tran 1p {run.schedule.stop:.6g} 0 {run.step:.3g}"


def deck_text(cell, netlist, corner, runs, pdk_root, leak_states):
    vdd = corner["vdd"]
    lines = [f"characterisation of {cell.name} at {corner['name']}"]
    lines += models_lines(corner["process"], pdk_root)
    lines += [f".temp {corner['temp']}", f'.include "{netlist}"',
              f"Vvpwr vpwr 0 {vdd}", f"Vvpb vpb 0 {vdd}"]
    nodes = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "0", "VNB": "0"}
    for pin in cell.inputs:
        nodes[pin] = f"in_{pin.lower()}"
        lines.append(f"V{pin.lower()} in_{pin.lower()} 0 PWL(0 0 1 0)")
    if cell.output:
        nodes[cell.output] = "out"
        lines += ["Cload out 0 1f",
                  "Vpull pull 0 PWL(0 0 1 0)", "Vcontrol control 0 PWL(0 0 1 0)",
                  "Spull out pull control 0 pullswitch",
                  ".model pullswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    lines.append(f"Xdut {' '.join(nodes[port] for port in cell.ports)} {cell.name}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    vectors = ["v(out)", "i(vvpwr)", "i(vvpb)", "i(vpull)"] + [
        item for pin in cell.inputs for item in (f"v(in_{pin.lower()})", f"i(v{pin.lower()})")]
    for run in runs:
        plan = run.schedule
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pwl(plan.sources[pin])} ]")
        lines.append(f"alter @vpull[pwl] = [ {pwl(plan.pull_level)} ]")
        lines.append(f"alter @vcontrol[pwl] = [ {pwl(plan.pull)} ]")
        lines.append(f"alter @cload[capacitance] = {max(run.load, 1e-18):.6g}")
        lines.append(tran_line(cell, run))
        lines.append(f"wrdata {run.name}.dat {' '.join(vectors)}")
        lines.append("destroy all")
    # Leakage: every state at DC, each input held by its own source.
    if cell.output:
        lines.append("alter @vcontrol[pwl] = [ 0 0 1 0 ]")
    for number, state in enumerate(leak_states):
        levels = cell.levels(state)
        for pin in cell.inputs:
            lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {vdd * levels[pin]:.6g} 1 {vdd * levels[pin]:.6g} ]")
        lines.append("op")
        total = " + ".join([f"{vdd} * i(vvpwr)", f"{vdd} * i(vvpb)"] +
                           [f"{vdd * levels[pin]:.6g} * i(v{pin.lower()})" for pin in cell.inputs])
        lines += [f"let leak{number} = -({total})", f"print leak{number}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUN
def run_ngspice(deck, folder):
    # Waves of an earlier run must not stand in for a transient that wrote nothing.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "char.sp").write_text(deck)
    with open(folder / "char.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "char.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        # Reaped here for its CPU time, so Popen is told the exit code.
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "char.log").read_text()
    failure = ngspice_failure(text, process.returncode)
    if failure:
        raise CharError(f"ngspice failed ({failure}); see {folder / 'char.log'}")
    return text, usage.ru_utime + usage.ru_stime


def read_waves(path):
    if not path.is_file():
        raise CharError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CharError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise CharError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise CharError(f"{path} holds fewer than two points")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise CharError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


# WAVES
def crossing(time, volts, level, rising, start, stop):
    """The first time after start at which the wave crosses level in the given sense."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        return None
    first = max(index[0] - 1, 0)
    t, v = time[first:index[-1] + 1], volts[first:index[-1] + 1]
    above = v >= level
    for at in range(1, len(t)):
        if (rising and above[at] and not above[at - 1]) or (not rising and not above[at] and above[at - 1]):
            moved = t[at - 1] + (level - v[at - 1]) * (t[at] - t[at - 1]) / (v[at] - v[at - 1])
            if moved >= start:
                return moved
    return None


def integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


def level_at(time, values, when):
    return float(np.interp(when, time, values))


def edge_figures(waves, window, vdd, pin):
    """Delay, output slew and supply energy of one window."""
    time, out = waves["time"], waves["v(out)"]
    event = window.event
    rising_in = event.edge == 1
    into = crossing(time, waves[f"v(in_{pin.lower()})"], DELAY_AT * vdd, rising_in, window.start, window.end)
    rising = event.out_after == 1
    where = f"{event.pin} {'rise' if rising_in else 'fall'} from {event.before}"
    middle = crossing(time, out, DELAY_AT * vdd, rising, window.start, window.end)
    low = crossing(time, out, (SLEW_LOW if rising else SLEW_HIGH) * vdd, rising, window.start, window.end)
    high = crossing(time, out, (SLEW_HIGH if rising else SLEW_LOW) * vdd, rising, window.start, window.end)
    if None in (into, middle, low, high):
        raise CharError(f"the output does not cross its thresholds after {where}")
    final = level_at(time, out, window.end)
    if abs(final - vdd * event.out_after) > SETTLED * vdd:
        raise CharError(f"the output is at {final:.3f} V at the end of the window after {where}")
    power = -vdd * (waves["i(vvpwr)"] + waves["i(vvpb)"])
    energy = integral(time, power, window.start, window.end)
    return into, middle - into, high - low, energy


def input_charge(waves, window, pin):
    """Charge into an input pin from the start of its ramp until the output has settled."""
    return -integral(waves["time"], waves[f"i(v{pin.lower()})"], window.start, window.end)


def pull_charge(waves, start, stop):
    return -integral(waves["time"], waves["i(vpull)"], start, stop)


def disable_delay(waves, window, vdd):
    """From the input's 50% to where the current that holds the output at mid-rail falls to a tenth."""
    time, current = waves["time"], waves["i(vpull)"]
    event = window.event
    into = crossing(time, waves[f"v(in_{event.pin.lower()})"], DELAY_AT * vdd, event.edge == 1,
                    window.start, window.end)
    held = level_at(time, current, window.start - 10e-12)
    if into is None or abs(held) < 1e-7:
        raise CharError(f"no held current before {event.pin} disables the output from {event.before}")
    after = np.abs(current) < DISABLE_SHARE * abs(held)
    inside = np.nonzero((time >= window.start) & after)[0]
    if not len(inside):
        raise CharError(f"the output is still driven after {event.pin} disables it from {event.before}")
    at = inside[0]
    t0, t1 = time[at - 1], time[at]
    i0, i1 = abs(current[at - 1]), abs(current[at])
    off = t0 + (DISABLE_SHARE * abs(held) - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    final = abs(level_at(time, current, window.end))
    if final > DISABLE_SHARE * abs(held):
        raise CharError(f"the output is driven again at the end of the window after {event.pin} from {event.before}")
    return off - into


# MEASUREMENT
def settle_time(entry, load):
    return entry.get("settle_ns", 1.0) * 1e-9 + entry.get("settle_ns_per_pf", 40.0) * 1e-9 * load * 1e12


def plans(cell, entry, slews, loads, vdd):
    """Every transient of a cell: the 5 x 5 grid, one for pin capacitance, and the disable runs.

    Each enable and disable edge also runs alone from the standing state of its side state.
    """
    events = cell.events()
    arcs = [event for event in events if event.kind in ("combinational", "three_state_enable")]
    enables = [event for event in events if event.kind == "three_state_enable"]
    disables = [event for event in events if event.kind == "three_state_disable"]
    if cell.function and not arcs:
        raise CharError(f"{cell.name}: no input change moves the output")
    runs = []

    def add(name, load, slew, plan, hold, index=(), standing=False):
        runs.append(Run(name, load, slew, plan, hold, step=min(max(slew / 20, 1e-12), LARGEST_STEP), index=index,
                        standing=standing))

    for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
        settle = settle_time(entry, load)
        add(f"grid_{i}_{j}", load, slew, schedule(cell, arcs, slew, settle, vdd), "events", (i, j))
        for number, event in enumerate(enables):
            add(f"grid_{i}_{j}_standing_{number}", load, slew, standing_schedule(cell, event, slew, settle, vdd),
                "events", (i, j), True)
    if cell.function:
        add("capacitance", loads[0], slews[0], schedule(cell, events, slews[0], settle_time(entry, loads[0]), vdd),
            "events")
    for i, slew in enumerate(slews if disables else []):
        plan = schedule(cell, disables, slew, settle_time(entry, 0), vdd, pull_enabled=False)
        plan.pull, plan.pull_level = [(0.0, 1.0)], [(0.0, vdd / 2)]
        add(f"disable_{i}", 0.0, slew, plan, "mid", (i,))
        for number, event in enumerate(disables):
            add(f"disable_{i}_standing_{number}", 0.0, slew,
                standing_schedule(cell, event, slew, settle_time(entry, 0), vdd), "mid", (i,), True)
    if cell.three_state:
        add("off", 0.0, slews[0], off_schedule(cell, vdd), "sweep")
    return runs


def off_schedule(cell, vdd):
    """The output swept by the pull source in every state that leaves it undriven."""
    off = [state for state in cell.states() if cell.out(state) == "z"]
    if not off:
        raise CharError(f"{cell.name}: three_state is never true")
    plan = Schedule()
    levels = cell.levels(off[0])
    plan.sources = {pin: [(0.0, vdd * levels[pin])] for pin in cell.inputs}
    plan.pull, plan.pull_level = [(0.0, 1.0)], [(0.0, 0.0)]
    now, sweep, rest = LEAD, 50e-12, 1e-9
    for state in off:
        wanted = cell.levels(state)
        for pin in cell.inputs:
            points = plan.sources[pin]
            if points[-1][1] != vdd * wanted[pin]:
                points += [(now, points[-1][1]), (now + SET_RAMP, vdd * wanted[pin])]
        now += SET_RAMP + rest
        for edge, (start, stop) in ((1, (0.0, vdd)), (0, (vdd, 0.0))):
            plan.pull_level += [(now, start), (now + sweep, stop)]
            event = Event("out", edge, state, state, "z", "z")
            plan.windows.append(Window(event, now, sweep, now + sweep + rest))
            now += sweep + rest
    plan.stop = now
    return plan


def slowest(candidates):
    """Of {event: value}, the event with the largest value; ties go to the first."""
    if not candidates:
        raise CharError("no side state to choose from")
    return max(candidates, key=lambda key: candidates[key])


def sense_of(event):
    if event.kind == "combinational":
        return "positive_unate" if event.edge == event.out_after else "negative_unate"
    return "positive_unate" if event.edge == 1 else "negative_unate"


def flipped(sense):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[sense]


def measure(cell, entry, corner, slews, loads, folder, pdk_root):
    vdd = corner["vdd"]
    if not cell.function:
        return {"cpu": 0.0, "leakage": []}
    runs = plans(cell, entry, slews, loads, vdd)
    states = cell.states()
    netlist = Path(entry["netlist"]).resolve()
    text, cpu = run_ngspice(deck_text(cell, netlist, corner, runs, pdk_root, states), folder)
    leak = read_measures(text, [f"leak{number}" for number in range(len(states))])
    result = {"cpu": cpu, "leakage": [(state, leak[f"leak{number}"]) for number, state in enumerate(states)]}
    waves = {run.name: read_waves(folder / f"{run.name}.dat") for run in runs}

    # DELAY, SLEW AND ENERGY ON THE GRID
    # An edge measured from both starts is two candidates of its arc, and the tables keep the slower.
    static = {tuple(sorted(state.items())): watts for state, watts in result["leakage"]}
    grid = {}
    for run in runs:
        if run.name.startswith("grid_"):
            for window in run.schedule.windows:
                into, delay, slew, energy = edge_figures(waves[run.name], window, vdd, window.event.pin)
                energy -= static[tuple(sorted(window.event.after.items()))] * (window.end - window.start)
                key = (id(window.event), run.standing)
                grid.setdefault(key, (window.event, {}))[1][run.index] = (delay, slew, energy)
    arcs = {}
    for event, table in grid.values():
        arcs.setdefault((event.pin, event.kind, event.out_edge), []).append((event, table))
    result["arcs"] = arcs

    # DISABLE
    disables = {}
    for run in runs:
        if run.name.startswith("disable_"):
            i, = run.index
            for window in run.schedule.windows:
                event = window.event
                found = disables.setdefault((event.pin, event.out_edge), {})
                found.setdefault((id(event), run.standing), (event, {}))[1][i] = \
                    disable_delay(waves[run.name], window, vdd)
    result["disables"] = disables

    # PIN CAPACITANCE
    charges = {pin: {0: [], 1: []} for pin in cell.inputs}
    for window in next(run for run in runs if run.name == "capacitance").schedule.windows:
        for pin, sense in cell.moved(window.event.pin):
            edge = window.event.edge if sense > 0 else 1 - window.event.edge
            charges[pin][edge].append(abs(input_charge(waves["capacitance"], window, pin)) / vdd)
    result["capacitance"] = charges
    if cell.three_state:
        off = {0: [], 1: []}
        for window in next(run for run in runs if run.name == "off").schedule.windows:
            off[window.event.edge].append(abs(pull_charge(waves["off"], window.start, window.end)) / vdd)
        result["off_capacitance"] = off
    return result


# LIBERTY
def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, template, slews, loads, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} (\"{template}\") {{", f"{pad}  index_1({row(slews)});"]
    if loads is not None:
        lines.append(f"{pad}  index_2({row(loads)});")
        rows = [row(values[i]) for i in range(len(slews))]
        joint = ", \\\n" + pad + "         "
        lines.append(f"{pad}  values({joint.join(rows)});")
    else:
        lines.append(f"{pad}  values({row(values)});")
    lines.append(f"{pad}}}")
    return lines


def scalar_lines(kind, value, indent):
    pad = " " * indent
    return [f"{pad}{kind} (\"scalar\") {{", f"{pad}  values(\"{number(value)}\");", f"{pad}}}"]


def chosen_tables(choices, slews, loads, vdd, load_energy):
    """Per grid point, the slowest side state's delay, slew and energy, in ns and pJ."""
    delay, slew, energy = (np.zeros((len(slews), len(loads))) for _ in range(3))
    for i, j in itertools.product(range(len(slews)), range(len(loads))):
        event, table = max(choices, key=lambda choice: choice[1][i, j][0])
        seconds, transition, joules = table[i, j]
        if load_energy and event.out_edge == 1:
            joules -= loads[j] * vdd ** 2
        delay[i, j], slew[i, j], energy[i, j] = seconds * 1e9, transition * 1e9, joules * 1e12
    return delay, slew, energy


def timing_groups(cell, arcs):
    """{(related, kind, sense): {edge: [(event, table)]}} for the independent pins, then their followers."""
    groups = {}
    for (pin, kind, edge), choices in sorted(arcs.items(), key=lambda item: (item[0][0], item[0][1], -item[0][2])):
        sense = sense_of(choices[0][0])
        if any(sense_of(event) != sense for event, _ in choices):
            raise CharError(f"{cell.name}: {pin} makes {cell.output} {'rise' if edge else 'fall'} with both senses")
        groups.setdefault((pin, kind, sense), {})[edge] = choices
    copies = {}
    for (pin, kind, sense), edges in groups.items():
        for follower, direction in cell.moved(pin)[1:]:
            copies[follower, kind, sense if direction > 0 else flipped(sense)] = edges
    return groups | copies


def when_of(cell, related, edges):
    """The side state of a group whose every table comes from one state, else nothing."""
    states = {tuple(sorted(event.before.items())) for choices in edges.values() for event, _ in choices}
    if len(states) != 1:
        return None
    event = next(iter(edges.values()))[0][0]
    moving = {pin for pin, _ in cell.moved(event.pin)}
    levels = {pin: level for pin, level in cell.levels(event.before).items() if pin not in moving}
    return when_text(cell, levels) or None


def cell_lines(cell, entry, measured, slews, loads, vdd, area):
    lines = [f"  cell (\"{cell.name}\") {{", f"    area : {area:.4f};"]
    leakage = [(state, watts * 1e9) for state, watts in measured["leakage"]]
    if leakage:
        lines.append(f"    cell_leakage_power : {number(sum(w for _, w in leakage) / len(leakage))};")
    for state, nanowatts in leakage:
        lines += ["    leakage_power () {", f"      value : {number(nanowatts)};",
                  f"      when : \"{when_text(cell, cell.levels(state))}\";", "    }"]
    for port in cell.ports:
        if port in SUPPLIES:
            kind = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}[port]
            lines += [f"    pg_pin (\"{port}\") {{", f"      pg_type : \"{kind}\";", f"      voltage_name : \"{port}\";"]
            if port in ("VPB", "VNB"):
                lines.append("      physical_connection : \"device_layer\";")
            else:
                lines.append(f"      related_bias_pin : \"{'VPB' if port == 'VPWR' else 'VNB'}\";")
            lines.append("    }")
    if not cell.function:
        return lines + ["  }"]
    for pin in cell.inputs:
        charges = measured["capacitance"][pin]
        if not charges[0] or not charges[1]:
            raise CharError(f"{cell.name}: {pin} never both rose and fell in the capacitance run")
        rise, fall = (float(np.mean(charges[edge])) * 1e12 for edge in (1, 0))
        lines += [f"    pin (\"{pin}\") {{", "      direction : \"input\";",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  "      max_transition : 1.5;", "      related_power_pin : \"VPWR\";",
                  "      related_ground_pin : \"VGND\";", "    }"]
    output = cell.output
    lines += [f"    pin (\"{output}\") {{", "      direction : \"output\";",
              f"      function : \"{cell.function.text}\";"]
    if cell.three_state:
        off = measured["off_capacitance"]
        rise, fall = (float(np.mean(off[edge])) * 1e12 for edge in (1, 0))
        lines += [f"      three_state : \"{cell.three_state.text}\";",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};"]
    lines += [f"      max_capacitance : {number(loads[-1] * 1e12)};", "      related_power_pin : \"VPWR\";",
              "      related_ground_pin : \"VGND\";"]
    slews_ns, loads_pf = [s * 1e9 for s in slews], [c * 1e12 for c in loads]
    energies = {}
    for (related, kind, sense), edges in timing_groups(cell, measured["arcs"]).items():
        lines += ["      timing () {", f"        related_pin : \"{related}\";",
                  f"        timing_type : \"{kind}\";", f"        timing_sense : \"{sense}\";"]
        when = when_of(cell, related, edges)
        if when:
            lines.append(f"        when : \"{when}\";")
        for edge in (1, 0):
            if edge in edges:
                delay, slew, energy = chosen_tables(edges[edge], slews, loads, vdd, True)
                name = "rise" if edge else "fall"
                lines += table_lines(f"cell_{name}", "delay_template", slews_ns, loads_pf, delay, 8)
                lines += table_lines(f"{name}_transition", "delay_template", slews_ns, loads_pf, slew, 8)
                if related in cell.free:
                    energies.setdefault(related, {})[edge] = energy
        lines.append("      }")
    lines += disable_lines(cell, measured.get("disables", {}), slews_ns)
    for related, edges in energies.items():
        lines += ["      internal_power () {", f"        related_pin : \"{related}\";"]
        for edge in (1, 0):
            if edge in edges:
                lines += table_lines(f"{'rise' if edge else 'fall'}_power", "energy_template", slews_ns, loads_pf,
                                     edges[edge], 8)
        lines.append("      }")
    return lines + ["    }", "  }"]


def disable_lines(cell, disables, slews_ns):
    """One group per pin and sense: cell_rise is 0 to Z and cell_fall 1 to Z, both over the input slew."""
    groups = {}
    for (pin, edge), found in disables.items():
        for event, values in found.values():
            groups.setdefault((pin, sense_of(event)), {}).setdefault(edge, []).append((event, values))
    for (pin, sense), edges in list(groups.items()):
        for follower, direction in cell.moved(pin)[1:]:
            groups[follower, sense if direction > 0 else flipped(sense)] = edges
    lines = []
    for (related, sense), edges in sorted(groups.items()):
        lines += ["      timing () {", f"        related_pin : \"{related}\";",
                  "        timing_type : \"three_state_disable\";", f"        timing_sense : \"{sense}\";"]
        when = when_of(cell, related, edges)
        if when:
            lines.append(f"        when : \"{when}\";")
        for edge in (1, 0):
            if edge in edges:
                values = [max(values[i] for _, values in edges[edge]) * 1e9 for i in range(len(slews_ns))]
                lines += table_lines(f"cell_{'rise' if edge else 'fall'}", "disable_template", slews_ns, None, values, 8)
        for edge in (1, 0):
            if edge in edges:
                lines += scalar_lines(f"{'rise' if edge else 'fall'}_transition", 0.0, 8)
        lines.append("      }")
    return lines


def library_text(name, corner, cells, slews):
    vdd, temp = corner["vdd"], corner["temp"]
    head = [f"/* Generated by char/characterise.py from ngspice runs on the netlists of signoff extract. Do not edit. */",
            f"library (\"{name}\") {{",
            "  comment : \"Tables from ngspice with the sky130 combined models. Inputs are driven by a linear ramp; "
            "slew is 20 to 80 percent, delay 50 to 50 percent.\";",
            "  delay_model : \"table_lookup\";", "  technology (\"cmos\");",
            "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
            "  pulling_resistance_unit : \"1kohm\";", "  leakage_power_unit : \"1nW\";",
            "  capacitive_load_unit (1, \"pf\");",
            "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 1;",
            "  default_max_transition : 1.5;", "  default_fanout_load : 1;",
            "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;", "  default_inout_pin_cap : 0;",
            "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;",
            f"  nom_process : 1;", f"  nom_voltage : {number(vdd)};", f"  nom_temperature : {number(temp)};",
            f"  operating_conditions (\"{corner['name']}\") {{",
            f"    process : 1;", f"    voltage : {number(vdd)};", f"    temperature : {number(temp)};",
            "    tree_type : \"balanced_tree\";", "  }",
            f"  default_operating_conditions : \"{corner['name']}\";",
            f"  voltage_map (\"VPWR\", {number(vdd)});", f"  voltage_map (\"VPB\", {number(vdd)});",
            "  voltage_map (\"VGND\", 0);", "  voltage_map (\"VNB\", 0);",
            "  lu_table_template (\"delay_template\") {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({row([s * 1e9 for s in slews])});", "    index_2 (\"1, 2, 3, 4, 5\");", "  }",
            "  lu_table_template (\"disable_template\") {", "    variable_1 : input_net_transition;",
            f"    index_1 ({row([s * 1e9 for s in slews])});", "  }",
            "  power_lut_template (\"energy_template\") {", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({row([s * 1e9 for s in slews])});", "    index_2 (\"1, 2, 3, 4, 5\");", "  }"]
    body = [line for lines in cells for line in lines]
    return "\n".join(head + body + ["}"]) + "\n"


# LEF
def lef_area(path, cell):
    if not path.is_file():
        raise CharError(f"no LEF {path}")
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text(), re.M | re.S)
    size = match and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise CharError(f"no SIZE of MACRO {cell} in {path}")
    return float(size.group(1)) * float(size.group(2))


# NETLIST
def subckt_ports(path, cell):
    if not path.is_file():
        raise CharError(f"no netlist {path}")
    try:
        return spice.subckt_ports(path.read_text(), cell, path)
    except SpiceError as error:
        raise CharError(str(error)) from None


def ports_of(entry, name):
    if "ports" in entry:
        return list(entry["ports"])
    return subckt_ports(Path(entry["netlist"]), name)


# MAIN
def load_config(path, limits):
    try:
        config = tomllib.loads(Path(path).read_text())
        corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CharError(f"cannot read the configuration: {error}") from None
    for key in ("library", "netlist", "lef", "slews_ns", "cell"):
        if key not in config:
            raise CharError(f"{path} has no {key}")

    def rising(values, what):
        if (not isinstance(values, list) or len(values) < 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)
                or values != sorted(set(values)) or values[0] <= 0):
            raise CharError(f"{path}: {what} must rise, above zero, as numbers")
        return values

    slews = [value * 1e-9 for value in rising(config["slews_ns"], "slews_ns")]
    for name, entry in config["cell"].items():
        loads = entry.get("loads_pf")
        if loads is not None:
            rising(loads, f"loads_pf of {name}")
        if "function" in entry and loads is None:
            raise CharError(f"{path}: {name} has a function and no loads_pf")
    return config, corners, slews


def characterise(config, corner, slews, work, pdk_root, pool, chosen):
    names = [name for name in config["cell"] if not chosen or name in chosen]
    results, started = {}, time.monotonic()

    def one(name):
        entry = dict(config["cell"][name])
        entry["netlist"] = config["netlist"].format(cell=name)
        cell = Cell(name, entry, ports_of(entry, name))
        loads = [value * 1e-12 for value in entry.get("loads_pf", [])]
        folder = Path(work) / corner["name"] / name
        return cell, entry, loads, measure(cell, entry, corner, slews, loads, folder, pdk_root)

    futures = {name: pool.submit(one, name) for name in names}
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except (CharError, SpiceError) as error:
            raise CharError(f"{name} at {corner['name']}: {error}") from None
    cells = []
    for name in names:
        cell, entry, loads, measured = results[name]
        area = lef_area(Path(config["lef"].format(cell=name)), name)
        cells.append(cell_lines(cell, entry, measured, slews, loads, corner["vdd"], area))
    cpu = sum(result[3]["cpu"] for result in results.values())
    return library_text(f"{config['library']}__{corner['name']}", corner, cells, slews), time.monotonic() - started, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="char/kr408.toml")
    parser.add_argument("--limits", default="signoff/kr408.limits.toml", help="the specification's corners")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", required=True, help="folder for LIBRARY__CORNER.lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--cells", nargs="*", default=[])
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    config, corners, slews = load_config(args.config, args.limits)
    unknown = [name for name in args.corners if name not in corners]
    if unknown:
        raise CharError(f"no corner {' '.join(unknown)} in {args.limits}")
    missing = [name for name in args.cells if name not in config["cell"]]
    if missing:
        raise CharError(f"no cell {' '.join(missing)} in {args.config}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # One ngspice process per cell and corner, all corners sharing the pool.
    written = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        def corner_run(name):
            return name, characterise(config, corners[name], slews, args.work, pdk_root, pool, args.cells)

        with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as corner_pool:
            for name, (text, wall, cpu) in corner_pool.map(corner_run, args.corners):
                written[name] = text
                print(f"characterise {name}: {len(args.cells) or len(config['cell'])} cells, wall {wall:.1f} s "
                      f"(corners side by side, {args.jobs} processes at once), ngspice CPU {cpu:.1f} s")
    for name, text in written.items():
        target = out / f"{config['library']}__{name}.lib"
        partial = target.with_suffix(".lib.partial")
        partial.write_text(text)
        partial.replace(target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
