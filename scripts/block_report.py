#!/usr/bin/env python3
"""Reads the routed kr408 block's report, checks its figures against the placed DEF and the cells' LEF,
and writes the block's section of doc/results.md."""

import argparse
import math
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SECTIONS = ("placement", "wirelength", "floorplan",
            *(f"{kind} {corner}" for corner in CORNERS for kind in ("timing", "checks")), "time")
SUPPLY_PORTS = {"VPWR", "VGND"}
NUMBER = r"(-?\d+(?:\.\d+)?)"
UNSIGNED = r"(\d+(?:\.\d+)?)"
FLOAT_SLACK = 1e-6
WIRE_ROUNDING = 0.005  # each layer's length is printed to 0.01 um
TIME_ROUNDING = 0.001  # OpenSTA prints 3 digits


class ReportError(Exception):
    pass


class Section:
    def __init__(self, name, report, number):
        self.name = name
        self.report = report
        self.number = number  # line of the "== name" header
        self.lines = []  # (line number, text)

    def error(self, number, message):
        return ReportError(f"{self.report}:{number}: section '{self.name}': {message}")

    def unrecognised(self, number, text, expected=None):
        detail = f", expected {expected}" if expected else ""
        return self.error(number, f"unrecognised line '{text}'{detail}")

    def content(self):
        return [(number, text) for number, text in self.lines if text.strip()]


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the {what} {path}: {error.strerror}")


# REPORT SECTIONS
def split_sections(report):
    text = read_text(report, "report")
    lines = text.splitlines()
    if not text.strip():
        raise ReportError(f"{report}: the report is empty")
    sections = {}
    current = None
    for number, line in enumerate(lines, 1):
        if line.startswith("=="):
            match = re.fullmatch(r"== (\S.*\S|\S)", line.rstrip())
            name = match.group(1) if match else None
            if name not in SECTIONS:
                raise ReportError(f"{report}:{number}: unknown section header '{line}'")
            if name in sections:
                raise ReportError(f"{report}:{number}: section '{name}' is given twice "
                                  f"(first at line {sections[name].number})")
            current = Section(name, report, number)
            sections[name] = current
        elif current is None:
            raise ReportError(f"{report}:{number}: line '{line}' comes before the first section header")
        else:
            current.lines.append((number, line))
    for name in SECTIONS:
        if name not in sections:
            raise ReportError(f"{report}: section '{name}' is missing (the report has {len(lines)} lines)")
        if not sections[name].content():
            raise sections[name].error(sections[name].number, "the section is empty")
    return sections


def no_blank_lines(section):
    for number, text in section.lines:
        if not text.strip():
            raise section.error(number, "blank line")


def parse_placement(section):
    no_blank_lines(section)
    lines = section.content()
    pattern = r"Design area (\d+) um\^2 (\d+)% utilization\."
    for number, text in lines:
        if not re.fullmatch(pattern, text.strip()):
            raise section.unrecognised(number, text, "'Design area N um^2 U% utilization.'")
    if len(lines) != 1:
        raise section.error(lines[1][0], "more than one design area line")
    match = re.fullmatch(pattern, lines[0][1].strip())
    return {"design_area_um2": int(match.group(1)), "utilisation_percent": int(match.group(2)),
            "line": lines[0][0]}


def parse_wirelength(section):
    no_blank_lines(section)
    lines = section.content()
    expected = [(r"\[INFO GRT-0279\] Detailed route wire length by layer:",
                 "'[INFO GRT-0279] Detailed route wire length by layer:'"),
                (r"Layer\s+Wire length\s+Percentage", "the column header"),
                (r"-{8,}", "a dashed rule")]
    for index, (pattern, description) in enumerate(expected):
        if index >= len(lines):
            raise section.error(lines[-1][0], f"the table ends early, {description} is missing")
        number, text = lines[index]
        if not re.fullmatch(pattern, text.strip()):
            raise section.unrecognised(number, text, description)
    layers = {}
    closed = False
    for number, text in lines[len(expected):]:
        if closed:
            raise section.unrecognised(number, text, "nothing after the closing rule")
        if re.fullmatch(r"-{8,}", text.strip()):
            closed = True
            continue
        match = re.fullmatch(r"(\S+)\s+" + UNSIGNED + r"um\s+(\d+)%", text.strip())
        if not match:
            raise section.unrecognised(number, text, "'LAYER LENGTHum PERCENT%'")
        layer = match.group(1)
        if layer in layers:
            raise section.error(number, f"layer {layer} is listed twice")
        layers[layer] = {"length": float(match.group(2)), "percent": int(match.group(3)), "line": number}
    if not closed:
        raise section.error(lines[-1][0], "the table has no closing rule")
    if not layers:
        raise section.error(lines[-1][0], "the table lists no layer")
    return layers


def parse_floorplan(section):
    no_blank_lines(section)
    boxes = {}
    for number, text in section.content():
        match = re.fullmatch(r"(die|core)" + (r"\s+" + NUMBER) * 4, text.strip())
        if not match:
            raise section.unrecognised(number, text, "'die X0 Y0 X1 Y1' or 'core X0 Y0 X1 Y1'")
        name = match.group(1)
        if name in boxes:
            raise section.error(number, f"the {name} line is given twice")
        box = tuple(float(value) for value in match.group(2, 3, 4, 5))
        if box[2] <= box[0] or box[3] <= box[1]:
            raise section.error(number, f"the {name} box {box} is empty")
        boxes[name] = box
        boxes[f"{name}_line"] = number
    for name in ("die", "core"):
        if name not in boxes:
            raise section.error(section.number, f"no {name} line")
    die, core = boxes["die"], boxes["core"]
    if core[0] < die[0] or core[1] < die[1] or core[2] > die[2] or core[3] > die[3]:
        raise section.error(section.number, f"the core {core} is not inside the die {die}")
    return boxes


# TIMING
TIMING_HEADERS = {
    "startpoint": r"Startpoint: (\S+)(?: \(.*\))?",
    "endpoint": r"Endpoint: (\S+)(?: \(.*\))?",
    "group": r"Path Group: (\S+)",
    "type": r"Path Type: max",
    "columns": r"Delay\s+Time\s+Description",
    "worst": r"worst slack max " + NUMBER,
}
TIMING_HEADER_NAMES = {"startpoint": "Startpoint:", "endpoint": "Endpoint:", "group": "Path Group:",
                       "type": "Path Type: max", "columns": "Delay Time Description", "worst": "worst slack max"}
TIMING_STEPS = (
    r"clock \S+ \((?:rise|fall) edge\)",
    r"clock network delay(?: \((?:ideal|propagated)\))?",
    r"clock reconvergence pessimism",
    r"clock uncertainty",
    r"input external delay",
    r"output external delay",
    r"library setup time",
    r"data arrival time",
    r"data required time",
    r"slack \((?:MET|VIOLATED)\)",
)


def parse_timing(section):
    found = {}
    arrivals, required, slacks = [], [], []
    for number, text in section.lines:
        line = text.strip()
        if not line or re.fullmatch(r"-{8,}", line):
            continue
        header = next(((key, match) for key, pattern in TIMING_HEADERS.items()
                       if (match := re.fullmatch(pattern, line))), None)
        if header:
            key, match = header
            if key in found:
                raise section.error(number, f"a second '{line}': the section must hold one path")
            found[key] = (number, match.group(1) if match.groups() else None)
            continue
        # A step has an optional delay, the time, an optional edge and a description.
        match = re.fullmatch(r"(?:" + NUMBER + r"\s+)?" + NUMBER + r"\s+(?:([\^v])\s+)?(\S.*)", line)
        if not match:
            raise section.unrecognised(number, text, "a header or a step of the path")
        time, edge, description = float(match.group(2)), match.group(3), match.group(4)
        if edge:
            if not re.fullmatch(r"\S+ \(\S+\)", description):
                raise section.unrecognised(number, text, "a pin and its cell or port direction")
            continue
        if not any(re.fullmatch(pattern, description) for pattern in TIMING_STEPS):
            raise section.unrecognised(number, text, "a step that OpenSTA's full path report prints")
        if description == "data arrival time":
            arrivals.append((number, time))
        elif description == "data required time":
            required.append((number, time))
        elif description.startswith("slack"):
            slacks.append((number, time, description))
    for key in TIMING_HEADERS:
        if key not in found:
            raise section.error(section.number, f"no '{TIMING_HEADER_NAMES[key]}' line")
    if len(arrivals) != 2 or len(required) != 2 or len(slacks) != 1:
        raise section.error(section.number, f"the path has {len(arrivals)} data arrival, {len(required)} "
                            f"data required and {len(slacks)} slack lines, not 2, 2 and 1")

    # The summary repeats the required time and subtracts the arrival.
    (arrival_line, arrival), (summary_arrival_line, summary_arrival) = arrivals
    (required_line, required_time), (summary_required_line, summary_required) = required
    slack_line, slack, verdict = slacks[0]
    if abs(summary_arrival + arrival) > FLOAT_SLACK:
        raise section.error(summary_arrival_line, f"the summary's arrival {summary_arrival:.3f} is not minus "
                            f"the data arrival time {arrival:.3f} of line {arrival_line}")
    if abs(summary_required - required_time) > FLOAT_SLACK:
        raise section.error(summary_required_line, f"the summary's required time {summary_required:.3f} differs "
                            f"from the data required time {required_time:.3f} of line {required_line}")
    if abs(slack - (required_time - arrival)) > TIME_ROUNDING + FLOAT_SLACK:
        raise section.error(slack_line, f"slack {slack:.3f} is not the required time {required_time:.3f} minus "
                            f"the arrival {arrival:.3f} (= {required_time - arrival:.3f}) to 0.001")
    if (verdict == "slack (MET)") != (slack >= 0) and abs(slack) > FLOAT_SLACK:
        raise section.error(slack_line, f"slack {slack:.3f} is marked {verdict}")
    worst_line, worst = found["worst"][0], float(found["worst"][1])
    if abs(worst - slack) > FLOAT_SLACK:
        raise section.error(worst_line, f"worst slack max {worst:.3f} differs from the path's slack {slack:.3f} "
                            f"on line {slack_line}")
    return {"startpoint": found["startpoint"][1], "endpoint": found["endpoint"][1],
            "arrival_ns": arrival, "required_ns": required_time, "slack_ns": slack}


# CHECKS
CHECK_WARNINGS = {
    "input": (r"Warning: There (?:is|are) (\d+) input ports? missing set_input_delay\.",
              "input port {} has no set_input_delay"),
    "output": (r"Warning: There (?:is|are) (\d+) output ports? missing set_output_delay\.",
               "output port {} has no set_output_delay"),
    "unconstrained": (r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.",
                      "{} is an unconstrained endpoint"),
    "loops": (r"Warning: There (?:is|are) (\d+) combinational loops? in the design\.", None),
}
CUT_POINT = "| loop cut point"
LOOP_SEPARATOR = re.compile(r"-{8,}")


def check_names(section, kind, header, items):
    count = int(header[1])
    if len(items) != count:
        raise section.error(header[0], f"the warning counts {count} but lists {len(items)}")
    for number, name in items:
        if name not in SUPPLY_PORTS:
            raise section.error(number, CHECK_WARNINGS[kind][1].format(name)
                                + ": only the supply ports VPWR and VGND may be listed here")


def check_loops(section, header, items):
    loops = []
    pins = []
    state = "pins"
    for number, item in items:
        if state == "pins":
            if item == CUT_POINT:
                if not pins:
                    raise section.error(number, "a loop cut point with no pins before it")
                cut_line, cut_pin = pins[-1]
                if not re.fullmatch(r"stage\d+/B", cut_pin):
                    raise section.error(cut_line, f"the loop is cut at {cut_pin}, not at a stage's B pin: the "
                                        "acknowledge wire closes the loop and the A to Y arc must stay timed")
                state = "closing"
            elif LOOP_SEPARATOR.fullmatch(item):
                raise section.error(number, "a loop separator before the loop cut point")
            else:
                pins.append((number, item))
        elif state == "closing":
            if item == CUT_POINT or LOOP_SEPARATOR.fullmatch(item):
                raise section.error(number, "no pin after the loop cut point")
            if item != pins[0][1]:
                raise section.error(number, f"the loop ends at {item}, not at its first pin {pins[0][1]}")
            state = "separator"
        else:
            if not LOOP_SEPARATOR.fullmatch(item):
                raise section.unrecognised(number, item, "the dashed separator after a loop")
            loops.append(tuple(pin for _, pin in pins))
            pins = []
            state = "pins"
    if state != "pins" or pins:
        raise section.error(items[-1][0] if items else header[0], "the last loop is not complete")
    count = int(header[1])
    if len(loops) != count:
        raise section.error(header[0], f"the warning counts {count} loops but lists {len(loops)}")
    return loops


def parse_checks(section):
    no_blank_lines(section)
    warnings = {}
    current = None
    for number, text in section.lines:
        if text.startswith("  ") and text.strip():
            if current is None:
                raise section.unrecognised(number, text, "a warning before its list")
            warnings[current][1].append((number, text.strip()))
            continue
        match = None
        for kind, (pattern, _) in CHECK_WARNINGS.items():
            match = re.fullmatch(pattern, text.rstrip())
            if match:
                break
        if not match:
            raise section.unrecognised(number, text, "a warning of check_setup that the block may give")
        if kind in warnings:
            raise section.error(number, f"the warning '{text.strip()}' is given twice")
        warnings[kind] = ((number, match.group(1)), [])
        current = kind
    for kind in ("input", "output", "unconstrained"):
        if kind in warnings:
            check_names(section, kind, *warnings[kind])
    if "loops" not in warnings:
        raise section.error(section.number, "no combinational loop is reported, but every stage's acknowledge "
                            "wire closes one")
    loops = check_loops(section, *warnings["loops"])
    return {"loops": len(loops), "distinct_loops": len(set(loops))}


def parse_time(section):
    no_blank_lines(section)
    lines = section.content()
    pattern = r"flow " + UNSIGNED + r" s wall, " + UNSIGNED + r" s CPU"
    for number, text in lines:
        if not re.fullmatch(pattern, text.strip()):
            raise section.unrecognised(number, text, "'flow W s wall, C s CPU'")
    if len(lines) != 1:
        raise section.error(lines[1][0], "more than one time line")
    match = re.fullmatch(pattern, lines[0][1].strip())
    return {"wall_s": float(match.group(1)), "cpu_s": float(match.group(2))}


# DEF AND LEF
def decimal(text, where):
    try:
        return Decimal(text)
    except InvalidOperation:
        raise ReportError(f"{where}: '{text}' is not a number")


def read_lef_sizes(paths):
    sizes = {}
    for path in paths:
        text = read_text(path, "LEF")
        macro = None
        found = 0
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if words[:1] == ["MACRO"] and len(words) == 2:
                macro, size = words[1], None
                found += 1
                if macro in sizes:
                    raise ReportError(f"{path}:{number}: macro {macro} is defined twice "
                                      f"(also in {sizes[macro][2]})")
            elif words[:1] == ["SIZE"] and macro:
                match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
                if not match:
                    raise ReportError(f"{path}:{number}: unrecognised SIZE line '{line.strip()}'")
                size = (decimal(match.group(1), f"{path}:{number}"), decimal(match.group(2), f"{path}:{number}"))
                sizes[macro] = (*size, path)
            elif words[:1] == ["END"] and len(words) == 2 and words[1] == macro:
                if size is None:
                    raise ReportError(f"{path}:{number}: macro {macro} has no SIZE")
                macro = None
        if macro:
            raise ReportError(f"{path}: macro {macro} has no END")
        if not found:
            raise ReportError(f"{path}: no MACRO in the LEF file")
    return sizes


def read_def(path):
    text = read_text(path, "DEF")

    def line_of(offset):
        return text.count("\n", 0, offset) + 1

    def single(pattern, what):
        matches = list(re.finditer(pattern, text, re.MULTILINE | re.DOTALL))
        if len(matches) != 1:
            raise ReportError(f"{path}: {len(matches)} {what} statements, not 1")
        return matches[0]

    units = single(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", "UNITS DISTANCE MICRONS")
    dbu = int(units.group(1))
    die = single(r"^\s*DIEAREA\s+([^;]*);", "DIEAREA")
    points = re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", die.group(1))
    if len(points) != 2 or re.sub(r"\(\s*-?\d+\s+-?\d+\s*\)", "", die.group(1)).strip():
        raise ReportError(f"{path}:{line_of(die.start())}: the DIEAREA is not one rectangle")
    die_box = tuple(int(value) / dbu for point in points for value in point)

    block = single(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", "COMPONENTS")
    count = int(block.group(1))
    components = {}
    offset = block.start(2)
    for statement in block.group(2).split(";"):
        where = f"{path}:{line_of(offset + len(statement) - len(statement.lstrip()))}"
        offset += len(statement) + 1
        words = statement.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise ReportError(f"{where}: unrecognised component '{' '.join(words)}'")
        name, master = words[1], words[2]
        if name in components:
            raise ReportError(f"{where}: component {name} is listed twice")
        if not {"PLACED", "FIXED", "COVER"} & set(words):
            raise ReportError(f"{where}: component {name} is not placed")
        components[name] = (master, where)
    if len(components) != count:
        raise ReportError(f"{path}:{line_of(block.start())}: COMPONENTS {count} but {len(components)} are listed")
    return die_box, components


# FIGURES AND CHECKS
def box_area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def check_wirelength(section, layers):
    total = sum(layer["length"] for layer in layers.values())
    if total <= 0:
        raise section.error(section.number, "the routed wirelength is zero")
    # OpenROAD truncates each share to a whole percent, so the printed figure p means p <= share < p + 1.
    spread = WIRE_ROUNDING * (len(layers) - 1)
    for name, layer in layers.items():
        length, rest = layer["length"], total - layer["length"]
        least = 100 * (length - WIRE_ROUNDING) / (length - WIRE_ROUNDING + rest + spread)
        most = 100 * (length + WIRE_ROUNDING) / (length + WIRE_ROUNDING + max(rest - spread, 0))
        percent = layer["percent"]
        if most < percent - FLOAT_SLACK or least >= percent + 1 + FLOAT_SLACK:
            raise section.error(layer["line"], f"{name}: {length:.2f} um is {100 * length / total:.2f}% of the "
                                f"layers' sum {total:.2f} um, which does not truncate to the printed {percent}%")
    return total


def check_areas(sections, placement, floorplan, def_die, components, sizes):
    cell_area = Decimal(0)
    for name, (master, where) in components.items():
        if master not in sizes:
            raise ReportError(f"{where}: component {name} is a {master}, which no LEF file given defines")
        width, height, _ = sizes[master]
        cell_area += width * height
    cell_area = float(cell_area)

    section = sections["placement"]
    design = placement["design_area_um2"]
    if abs(cell_area - design) > 0.5 + FLOAT_SLACK:
        raise section.error(placement["line"], f"the placed cells' area {cell_area:.3f} um2 (DEF and LEF) is "
                            f"more than 0.5 um2 from OpenROAD's design area {design} um2")

    # The printed utilisation u is rounded, so the cells' area over the core lies in [u - 0.5, u + 0.5] %.
    utilisation = placement["utilisation_percent"]
    core = box_area(floorplan["core"])
    least_core = cell_area / ((utilisation + 0.5) / 100)
    most_core = cell_area / ((utilisation - 0.5) / 100) if utilisation > 0 else math.inf
    if not least_core * (1 - FLOAT_SLACK) <= core <= most_core * (1 + FLOAT_SLACK):
        raise section.error(placement["line"], f"the core area {core:.3f} um2 of the floorplan section is outside "
                            f"[{least_core:.3f}, {most_core:.3f}] um2, the range that the cells' area "
                            f"{cell_area:.3f} um2 at {utilisation}% (rounded) allows")

    die = floorplan["die"]
    if any(abs(mine - theirs) > 0.0005 + FLOAT_SLACK for mine, theirs in zip(def_die, die)):
        raise sections["floorplan"].error(floorplan["die_line"], f"the DEF's DIEAREA {def_die} differs from "
                                          f"the die line {die}")
    return cell_area


def collect(args):
    sections = split_sections(args.report)
    placement = parse_placement(sections["placement"])
    layers = parse_wirelength(sections["wirelength"])
    floorplan = parse_floorplan(sections["floorplan"])
    timing = {corner: parse_timing(sections[f"timing {corner}"]) for corner in CORNERS}
    checks = {corner: parse_checks(sections[f"checks {corner}"]) for corner in CORNERS}
    time = parse_time(sections["time"])

    def_die, components = read_def(args.def_file)
    sizes = read_lef_sizes(args.lef)
    cell_area = check_areas(sections, placement, floorplan, def_die, components, sizes)
    total = check_wirelength(sections["wirelength"], layers)
    return {"placement": placement, "layers": layers, "wirelength_um": total, "floorplan": floorplan,
            "die_area_um2": box_area(floorplan["die"]), "core_area_um2": box_area(floorplan["core"]),
            "cell_area_um2": cell_area, "cells": len(components), "timing": timing, "checks": checks,
            "time": time}


# OUTPUT
def figure_lines(figures):
    die = figures["floorplan"]["die"]
    lines = [f"die_area_um2 = {figures['die_area_um2']:.3f}",
             f"die_width_um = {die[2] - die[0]:.3f}",
             f"die_height_um = {die[3] - die[1]:.3f}",
             f"core_area_um2 = {figures['core_area_um2']:.3f}",
             f"cell_area_um2 = {figures['cell_area_um2']:.3f}",
             f"cells = {figures['cells']}",
             f"design_area_um2 = {figures['placement']['design_area_um2']}",
             f"utilisation_percent = {figures['placement']['utilisation_percent']}",
             f"wirelength_um = {figures['wirelength_um']:.2f}"]
    for name, layer in figures["layers"].items():
        lines.append(f"wirelength_{name}_um = {layer['length']:.2f}")
        lines.append(f"wirelength_{name}_percent = {layer['percent']}")
    for corner in CORNERS:
        path = figures["timing"][corner]
        lines += [f"{corner}_startpoint = {path['startpoint']}", f"{corner}_endpoint = {path['endpoint']}",
                  f"{corner}_arrival_ns = {path['arrival_ns']:.3f}", f"{corner}_slack_ns = {path['slack_ns']:.3f}",
                  f"{corner}_loops = {figures['checks'][corner]['loops']}"]
    lines += [f"flow_wall_s = {figures['time']['wall_s']:.1f}", f"flow_cpu_s = {figures['time']['cpu_s']:.1f}"]
    return lines


def markdown(figures, commit):
    die = figures["floorplan"]["die"]
    placement = figures["placement"]
    text = ["## Routed block", "",
            "<!-- Generated by scripts/block_report.py from the block's report, placed DEF and LEF. -->", "",
            "The block is a five-stage Muller pipeline of the kr408 cells (block/kr408_block.v), placed and "
            "routed by OpenROAD on five kr408 rows and timed by OpenSTA on the parasitics that OpenROAD "
            "extracts. The cell area is summed from the placed DEF (taps included, before fill) and each "
            "cell's LEF size, and it agrees with OpenROAD's design area and utilisation to the rounding of "
            "their printed figures. Every figure below "
            f"comes from `make test` at commit {commit} (its step `make block`).", "",
            "| figure | value |", "| --- | --- |",
            f"| die | {die[2] - die[0]:.3f} x {die[3] - die[1]:.3f} um, {figures['die_area_um2']:.3f} um2 |",
            f"| core area | {figures['core_area_um2']:.3f} um2 |",
            f"| cell area (DEF and LEF) | {figures['cell_area_um2']:.3f} um2 in {figures['cells']} cells |",
            f"| design area (OpenROAD) | {placement['design_area_um2']} um2 |",
            f"| utilisation (OpenROAD) | {placement['utilisation_percent']}% |",
            f"| routed wirelength | {figures['wirelength_um']:.2f} um |"]
    for name, layer in figures["layers"].items():
        text.append(f"| routed on {name} | {layer['length']:.2f} um ({layer['percent']}%) |")
    time = figures["time"]
    text += [f"| flow time (OpenROAD, GDS merge, OpenSTA) | {time['wall_s']:.1f} s wall, "
             f"{time['cpu_s']:.1f} s CPU |",
             "",
             "| corner | startpoint | endpoint | data arrival (ns) | slack (ns) | combinational loops |",
             "| --- | --- | --- | --- | --- | --- |"]
    for corner in CORNERS:
        path, checks = figures["timing"][corner], figures["checks"][corner]
        text.append(f"| {corner} | {path['startpoint']} | {path['endpoint']} | {path['arrival_ns']:.3f} | "
                    f"{path['slack_ns']:.3f} | {checks['loops']} ({checks['distinct_loops']} distinct) |")
    text += ["", "Each combinational loop is closed by an acknowledge wire and cut at a stage's B pin, so the "
             "forward A to Y arcs stay timed. OpenSTA's check_setup finds no port without an input or output "
             "delay and no unconstrained endpoint other than the supply ports VPWR and VGND."]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", required=True, type=Path)
    parser.add_argument("--def", dest="def_file", required=True, type=Path)
    parser.add_argument("--lef", required=True, nargs="+", type=Path)
    parser.add_argument("--markdown", type=Path, help="write the doc/results.md section here")
    parser.add_argument("--commit", help="commit that the block was built at")
    args = parser.parse_args()
    try:
        if args.markdown and not (args.commit and re.fullmatch(r"[0-9a-f]{7,40}", args.commit)):
            raise ReportError(f"--markdown needs --commit with the block's commit hash, not '{args.commit}'")
        figures = collect(args)
    except ReportError as error:
        print(f"block_report: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(figures)))
    if args.markdown:
        args.markdown.write_text(markdown(figures, args.commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
