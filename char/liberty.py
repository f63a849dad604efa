import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def value(self, name):
        if name not in self.simple:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} (line {self.line}) has no {name}")
        return self.simple[name]

    def children(self, kind, **simple):
        return [group for group in self.groups
                if group.kind == kind and all(group.simple.get(key) == value for key, value in simple.items())]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("[^"]*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def liberty_tokens(text):
    text = re.sub(r"\\(?=\r?\n)", " ", text)
    found, at, line = [], 0, 1
    while True:
        match = TOKEN.match(text, at)
        if not match:
            rest = text[at:]
            if rest.strip():
                line += rest[:len(rest) - len(rest.lstrip())].count("\n")
                raise LibertyError(f"Liberty line {line}: unreadable text")
            return found
        line += text.count("\n", at, match.start(match.lastindex))
        if match.lastindex > 1:
            found.append((match.group(match.lastindex), line))
        line += text.count("\n", match.start(match.lastindex), match.end())
        at = match.end()


def unquoted(item):
    return item[1:-1] if item.startswith('"') else item


def parse_liberty(text):
    items = liberty_tokens(text)
    at = 0

    def take(wanted=None):
        nonlocal at
        if at >= len(items):
            raise LibertyError("Liberty text ends inside a group or statement")
        item, line = items[at]
        if wanted is not None and item != wanted:
            raise LibertyError(f"Liberty line {line}: {wanted!r} expected, {item!r} found")
        at += 1
        return item, line

    def statement(parent):
        name, line = take()
        if name in "{}();:,":
            raise LibertyError(f"Liberty line {line}: unexpected {name!r}")
        symbol, _ = take()
        if symbol == ":":
            value, _ = take()
            take(";")
            if name in parent.simple:
                raise LibertyError(f"Liberty line {line}: {name} given twice")
            parent.simple[name] = unquoted(value)
            return
        if symbol != "(":
            raise LibertyError(f"Liberty line {line}: ':' or '(' expected after {name}")
        arguments = []
        while True:
            item, where = take()
            if item == ")":
                break
            if item in "{}(;:,":
                raise LibertyError(f"Liberty line {where}: unexpected {item!r} in the arguments of {name}")
            arguments.append(unquoted(item))
            item, where = take()
            if item == ")":
                break
            if item != ",":
                raise LibertyError(f"Liberty line {where}: ',' or ')' expected in the arguments of {name}")
        following, _ = take()
        if following == ";":
            parent.complex.setdefault(name, []).append(arguments)
            return
        if following != "{":
            raise LibertyError(f"Liberty line {line}: ';' or '{{' expected after {name} (...)")
        group = Group(name, arguments, line)
        while at < len(items) and items[at][0] != "}":
            statement(group)
        take("}")
        parent.groups.append(group)

    if not items:
        raise LibertyError("the Liberty file is empty")
    top = Group("file", [], 0)
    statement(top)
    if at != len(items):
        raise LibertyError(f"Liberty line {items[at][1]}: text after the library group")
    if not top.groups or top.groups[0].kind != "library":
        raise LibertyError("the Liberty file holds no library group")
    return top.groups[0]


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read the Liberty file: {error}") from None
    return parse_liberty(text)


def only(groups, what):
    if len(groups) != 1:
        raise LibertyError(f"{len(groups)} {what} in the Liberty file, where exactly one is expected")
    return groups[0]


def numbers(text, what):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise LibertyError(f"{what}: unreadable numbers {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{what}: a value that is not finite in {text!r}")
    return values


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, i, j=None):
        if (j is None) != (self.index_2 is None):
            raise LibertyError("a point of a table read with the wrong number of indices")
        try:
            return self.values[0][i] if j is None else self.values[i][j]
        except IndexError:
            raise LibertyError(f"the table has no point ({i}, {j})") from None


def table(group, what):
    def single(name):
        entries = group.complex.get(name, [])
        if len(entries) != 1:
            raise LibertyError(f"{what}: {len(entries)} {name} attributes")
        return entries[0]

    index_1 = numbers(",".join(single("index_1")), f"{what} index_1")
    index_2 = numbers(",".join(single("index_2")), f"{what} index_2") if "index_2" in group.complex else None
    rows = [numbers(row, f"{what} values") for row in single("values")]
    width = len(index_2) if index_2 else len(index_1)
    height = len(index_1) if index_2 else 1
    if len(rows) != height or any(len(row) != width for row in rows):
        raise LibertyError(f"{what}: values are not {height} by {width}")
    return Table(index_1, index_2, rows)


def library_units(library):
    """The slew and delay thresholds, after checking the units that the figures below assume."""
    expected = {"time_unit": "1ns", "voltage_unit": "1V"}
    for name, unit in expected.items():
        if library.value(name) != unit:
            raise LibertyError(f"{name} is {library.value(name)}, not {unit}")
    load = library.complex.get("capacitive_load_unit", [[]])[0]
    if [item.lower() for item in load] != ["1", "pf"]:
        raise LibertyError(f"capacitive_load_unit is {load}, not (1, pf)")
    if numbers(library.simple.get("slew_derate_from_library", "1"), "slew_derate_from_library") != [1]:
        raise LibertyError("slew_derate_from_library other than 1 is not handled")
    thresholds = {}
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        thresholds[name] = numbers(library.value(name), name)[0] / 100
    return thresholds


def cell_pin(library, cell, pin):
    group = only([group for group in library.children("cell") if group.names == [cell]], f"cells {cell}")
    return only([group for group in group.children("pin") if group.names == [pin]], f"pins {pin} of {cell}")


def timing_table(pin, related, kind, name, what, when=None):
    """The one timing group of the pin with this table, and the table. A when given must be the group's own."""
    groups = [group for group in pin.children("timing", related_pin=related, timing_type=kind)
              if group.children(name) and (when is None or group.simple.get("when") == when)]
    group = only(groups, f"{kind} timing groups of {what} with {name}")
    return group, table(only(group.children(name), f"{name} of {what}"), f"{what} {name}")


def power_table(pin, related, name, what):
    groups = [group for group in pin.children("internal_power", related_pin=related) if group.children(name)]
    group = only(groups, f"internal_power groups of {what} with {name}")
    return table(only(group.children(name), f"{name} of {what}"), f"{what} {name}")
