#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "char/verilog.py"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
COMBINATIONAL = ("combinational", "combinational_rise", "combinational_fall")
ENABLE = ("three_state_enable", "three_state_enable_rise", "three_state_enable_fall")
DISABLE = ("three_state_disable", "three_state_disable_rise", "three_state_disable_fall")
SIX_DELAYS = ("t01", "t10", "t0z", "tz1", "t1z", "tz0")
UDP_INPUT_LIMIT = 9


class LibertyError(Exception):
    pass


# LIBERTY PARSER

TOKEN = re.compile(r"""
    (?P<space>(?:\s|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punctuation>[(){};:,])
  | (?P<word>(?!/\*)[^\s(){};:,"\\]+)
""", re.VERBOSE | re.DOTALL)


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: list = field(default_factory=list)
    complex_attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        values = [value for key, value, _ in self.attributes if key == name]
        return values[-1] if values else None

    def complex_attribute(self, name):
        values = [arguments for key, arguments, _ in self.complex_attributes if key == name]
        return values[-1] if values else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"


def tokenise(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:position + 20].split("\n")[0]
            if text.startswith("/*", position):
                raise LibertyError(f"{source}:{line}: comment is not closed")
            if text.startswith('"', position):
                raise LibertyError(f"{source}:{line}: string is not closed: {rest}")
            raise LibertyError(f"{source}:{line}: cannot parse {rest!r}")
        kind = match.lastgroup
        if kind == "string":
            value = re.sub(r"\\\r?\n", "", match.group()[1:-1])
            tokens.append(Token("string", value, line))
        elif kind in ("punctuation", "word"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def fail(self, token, message):
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise LibertyError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def expect(self, text, after):
        token = self.take()
        if token is None or token.kind != "punctuation" or token.text != text:
            found = "end of file" if token is None else repr(token.text)
            self.fail(token, f"expected '{text}' after {after}, found {found}")

    def value(self, after):
        token = self.take()
        if token is None or token.kind not in ("string", "word"):
            found = "end of file" if token is None else repr(token.text)
            self.fail(token, f"expected a value after {after}, found {found}")
        return token.text

    def body(self, group):
        while True:
            token = self.take()
            if token is None:
                if group.kind == "":
                    return
                self.fail(None, f"unbalanced braces: {group.title()} opened at line {group.line} is not closed")
            if token.kind == "punctuation" and token.text == "}":
                if group.kind == "":
                    self.fail(token, "unbalanced braces: '}' without an open group")
                return
            if token.kind != "word":
                self.fail(token, f"expected an attribute or group name, found {token.text!r}")
            self.statement(group, token)

    def statement(self, group, name):
        token = self.take()
        if token is not None and token.kind == "punctuation" and token.text == ":":
            value = self.value(f"'{name.text} :'")
            self.expect(";", f"'{name.text} : {value}'")
            group.attributes.append((name.text, value, name.line))
            return
        if token is None or token.kind != "punctuation" or token.text != "(":
            found = "end of file" if token is None else repr(token.text)
            self.fail(token if token else name, f"expected ':' or '(' after {name.text!r}, found {found}")
        arguments = []
        token = self.peek()
        if token is not None and token.kind == "punctuation" and token.text == ")":
            self.take()
        else:
            while True:
                arguments.append(self.value(f"'{name.text} ('"))
                token = self.take()
                if token is not None and token.kind == "punctuation" and token.text == ")":
                    break
                if token is None or token.kind != "punctuation" or token.text != ",":
                    found = "end of file" if token is None else repr(token.text)
                    self.fail(token, f"expected ',' or ')' in {name.text} (...), found {found}")
        token = self.take()
        if token is not None and token.kind == "punctuation" and token.text == "{":
            child = Group(name.text, arguments, name.line)
            self.body(child)
            group.groups.append(child)
        elif token is not None and token.kind == "punctuation" and token.text == ";":
            group.complex_attributes.append((name.text, arguments, name.line))
        else:
            found = "end of file" if token is None else repr(token.text)
            self.fail(token if token else name, f"expected '{{' or ';' after {name.text} (...), found {found}")


def parse_liberty(text, source):
    parser = Parser(tokenise(text, source), source)
    top = Group("", [], 1)
    parser.body(top)
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or top.complex_attributes or len(top.groups) != 1:
        raise LibertyError(f"{source}: expected exactly one library group at the top level")
    return libraries[0]


# EXPRESSIONS

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def parse_expression(text, where):
    tokens = []
    position = 0
    while True:
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            rest = text[position:].strip()
            if not rest:
                break
            if rest[0].isalnum() or rest[0] == "_":
                raise LibertyError(f"{where}: bad expression {text!r}: cannot read {rest.split()[0]!r}")
            raise LibertyError(f"{where}: unknown operator {rest[0]!r} in expression {text!r}")
        if match.group(1):
            tokens.append(("name", match.group(1)))
        elif match.group(2):
            tokens.append(("constant", int(match.group(2))))
        else:
            tokens.append(("operator", match.group(3)))
        position = match.end()

    # A space (or nothing) between two operands is an AND
    joined = []
    for token in tokens:
        starts_operand = token[0] != "operator" or token[1] in "(!"
        if joined and starts_operand:
            previous = joined[-1]
            if previous[0] != "operator" or previous[1] in ")'":
                joined.append(("operator", "&"))
        joined.append(token)

    state = {"index": 0}

    def peek():
        return joined[state["index"]] if state["index"] < len(joined) else None

    def take():
        token = peek()
        state["index"] += 1
        return token

    def fail(message):
        raise LibertyError(f"{where}: bad expression {text!r}: {message}")

    def binary(operators, kind, operand):
        left = operand()
        while peek() is not None and peek()[0] == "operator" and peek()[1] in operators:
            take()
            left = (kind, left, operand())
        return left

    def either():
        return binary("|+", "or", both)

    def both():
        return binary("&*", "and", exclusive)

    def exclusive():
        return binary("^", "xor", unary)

    def unary():
        token = peek()
        if token is not None and token == ("operator", "!"):
            take()
            return ("not", unary())
        operand = primary()
        while peek() == ("operator", "'"):
            take()
            operand = ("not", operand)
        return operand

    def primary():
        token = take()
        if token is None:
            fail("an operand is missing at the end")
        if token[0] == "name":
            return ("name", token[1])
        if token[0] == "constant":
            return ("constant", token[1])
        if token == ("operator", "("):
            inner = either()
            if take() != ("operator", ")"):
                fail("a ')' is missing")
            return inner
        fail(f"an operand is missing before {token[1]!r}")

    tree = either()
    if peek() is not None:
        fail(f"unexpected {peek()[1]!r}")
    return tree


def names_of(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names_of(operand) for operand in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left = evaluate(tree[1], values)
    right = evaluate(tree[2], values)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


def verilog_expression(tree, top=True):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        return "~" + verilog_expression(tree[1], False)
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{verilog_expression(tree[1], False)} {operator} {verilog_expression(tree[2], False)}"
    return text if top else f"({text})"


# TABLES

@dataclass
class Library:
    name: str
    file_name: str
    time_scale: float
    templates: dict
    cells: list


def numbers(text, where):
    result = []
    for item in text.split(","):
        item = item.strip()
        try:
            result.append(float(item))
        except ValueError:
            raise LibertyError(f"{where}: {item!r} is not a number") from None
    return result


def table_point(table, templates, where):
    where = f"{where}: {table.title()} at line {table.line}"
    template = templates.get(table.names[0]) if table.names else None
    axes = []
    for number in (1, 2, 3):
        index = table.complex_attribute(f"index_{number}")
        if index is None and template is not None:
            index = template.complex_attribute(f"index_{number}")
        if index is None:
            break
        if len(index) != 1:
            raise LibertyError(f"{where}: index_{number} must be one quoted list")
        axes.append(numbers(index[0], where))
    rows = table.complex_attribute("values")
    if rows is None:
        raise LibertyError(f"{where}: no values")
    if not axes and table.names and table.names[0] != "scalar" and template is None:
        raise LibertyError(f"{where}: table template {table.names[0]} is not defined")
    rows = [numbers(row, where) for row in rows]
    shape = [len(axis) for axis in axes]
    expected_rows = 1
    for size in shape[:-1]:
        expected_rows *= size
    expected_columns = shape[-1] if shape else 1
    if len(rows) != expected_rows or any(len(row) != expected_columns for row in rows):
        found = " x ".join(str(len(row)) for row in rows)
        wanted = " x ".join(str(size) for size in shape) or "1"
        raise LibertyError(f"{where}: values have rows of {found} entries, index sizes are {wanted}")

    # Entry [1] along every axis, or the only entry of an axis with one point
    row = 0
    for size in shape[:-1]:
        row = row * size + min(1, size - 1)
    column = min(1, shape[-1] - 1) if shape else 0
    return rows[row][column]


def check_tables(group, templates, where):
    if group.complex_attribute("values") is not None:
        table_point(group, templates, where)
    for child in group.groups:
        check_tables(child, templates, where)


# CELLS

@dataclass
class Output:
    name: str
    function: tuple
    three_state: tuple
    paths: list


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    power_pins: list


def pin_names(group, where):
    names = []
    for argument in group.names:
        names += argument.split()
    for name in names:
        if not IDENTIFIER.fullmatch(name):
            raise LibertyError(f"{where}: pin name {name!r} is not a plain Verilog identifier")
    if not names:
        raise LibertyError(f"{where}: {group.kind} at line {group.line} has no name")
    return names


def format_delay(value):
    return f"{value:.4f}"


def output_paths(cell_name, pin, library, inputs, function, three_state):
    where = f"cell {cell_name}: pin {pin.names[0]}"
    delays = {}
    switching = set()
    for timing in pin.children("timing"):
        related = timing.attribute("related_pin")
        if related is None:
            raise LibertyError(f"{where}: timing group at line {timing.line} has no related_pin")
        when = timing.attribute("when")
        if when is not None:
            condition = parse_expression(when, f"{where}: when at line {timing.line}")
            for unknown in sorted(names_of(condition) - set(inputs)):
                raise LibertyError(f"{where}: when at line {timing.line} refers to {unknown}, which is not an input")
        timing_type = timing.attribute("timing_type") or "combinational"
        if timing_type in COMBINATIONAL:
            edges = {"cell_rise": "t01", "cell_fall": "t10"}
        elif timing_type in ENABLE:
            edges = {"cell_rise": "tz1", "cell_fall": "tz0"}
        elif timing_type in DISABLE:
            edges = {"cell_rise": "t0z", "cell_fall": "t1z"}
        else:
            raise LibertyError(f"{where}: timing_type {timing_type} at line {timing.line} is not supported")
        if timing_type not in COMBINATIONAL and three_state is None:
            raise LibertyError(f"{where}: {timing_type} arc at line {timing.line} on a pin without three_state")
        for related_pin in related.split():
            if related_pin not in inputs:
                raise LibertyError(f"{where}: related_pin {related_pin} at line {timing.line} is not an input")
            if timing_type not in COMBINATIONAL:
                switching.add(related_pin)
            found = delays.setdefault(related_pin, {})
            for table_kind, edge in edges.items():
                for table in timing.children(table_kind):
                    value = table_point(table, library.templates, where) * library.time_scale
                    found[edge] = max(found.get(edge, value), value)

    support = names_of(function) | (names_of(three_state) if three_state else set())
    for name in inputs:
        if name in support and name not in delays:
            raise LibertyError(f"{where}: no timing group with related_pin {name}")

    paths = []
    for related_pin in [name for name in inputs if name in delays]:
        found = delays[related_pin]
        switches = related_pin in switching or (three_state is not None and related_pin in names_of(three_state))
        if switches:
            wanted = {"tz1": "three_state_enable cell_rise", "tz0": "three_state_enable cell_fall",
                      "t0z": "three_state_disable cell_rise", "t1z": "three_state_disable cell_fall"}
            found.setdefault("t01", found.get("tz1"))
            found.setdefault("t10", found.get("tz0"))
        else:
            wanted = {"t01": "combinational cell_rise", "t10": "combinational cell_fall"}
        for edge, table in wanted.items():
            if found.get(edge) is None:
                raise LibertyError(f"{where}: no {table} table from {related_pin}")
        edges = SIX_DELAYS if switches else ("t01", "t10")
        paths.append((related_pin, [found[edge] for edge in edges]))
    return paths


def read_cell(group, library):
    name = group.names[0] if group.names else ""
    if not IDENTIFIER.fullmatch(name):
        raise LibertyError(f"cell at line {group.line}: name {name!r} is not a plain Verilog identifier")
    where = f"cell {name}"
    for kind in ("bus", "bundle", "ff", "latch", "ff_bank", "latch_bank", "statetable"):
        if group.children(kind):
            raise LibertyError(f"{where}: {kind} groups are not supported")

    power_pins = []
    for pin in group.children("pg_pin"):
        power_pins += pin_names(pin, where)
    inputs = []
    output_groups = []
    for pin in group.children("pin"):
        direction = pin.attribute("direction")
        names = pin_names(pin, where)
        if direction == "input":
            inputs += names
        elif direction == "output":
            if len(names) != 1:
                raise LibertyError(f"{where}: output pin group at line {pin.line} names several pins")
            output_groups.append(pin)
        else:
            raise LibertyError(f"{where}: pin {names[0]} has direction {direction}, not input or output")

    ports = power_pins + inputs + [pin.names[0] for pin in output_groups]
    for port in ports:
        if ports.count(port) > 1:
            raise LibertyError(f"{where}: pin {port} is defined more than once")

    outputs = []
    for pin in output_groups:
        pin_where = f"{where}: pin {pin.names[0]}"
        text = pin.attribute("function")
        if text is None:
            raise LibertyError(f"{pin_where}: output has no function")
        function = parse_expression(text, f"{pin_where}: function")
        three_state = None
        if pin.attribute("three_state") is not None:
            three_state = parse_expression(pin.attribute("three_state"), f"{pin_where}: three_state")
        for tree, label in ((function, "function"), (three_state, "three_state")):
            for unknown in sorted((names_of(tree) if tree else set()) - set(inputs)):
                raise LibertyError(f"{pin_where}: {label} refers to {unknown}, which is not an input pin")
        paths = output_paths(name, pin, library, inputs, function, three_state)
        outputs.append(Output(pin.names[0], function, three_state, paths))

    check_tables(group, library.templates, where)
    return Cell(name, inputs, outputs, power_pins)


def read_library(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    group = parse_liberty(text, Path(path).name)
    name = group.names[0] if group.names else ""
    unit = group.attribute("time_unit") or "1ns"
    if unit not in TIME_UNITS:
        raise LibertyError(f"library {name}: time_unit {unit} is not supported")
    templates = {}
    for child in group.groups:
        if child.kind.endswith("_template") and child.names:
            templates[child.names[0]] = child
    library = Library(name, Path(path).name, TIME_UNITS[unit], templates, [])
    for cell in group.children("cell"):
        library.cells.append(read_cell(cell, library))
    names = [cell.name for cell in library.cells]
    for cell_name in names:
        if names.count(cell_name) > 1:
            raise LibertyError(f"library {name}: cell {cell_name} is defined more than once")
    return library


# VERILOG

def header(library):
    return f"// Generated by {SCRIPT} from {library.file_name}; do not edit.\n"


def module_ports(cell):
    lines = []
    signals = [("output", output.name) for output in cell.outputs] + [("input", name) for name in cell.inputs]
    for number, (direction, name) in enumerate(signals):
        comma = "," if number < len(signals) - 1 else ""
        lines.append(f"    {direction:<6} wire {name}{comma}")
    if cell.power_pins:
        lines.append("`ifdef USE_POWER_PINS")
        if signals:
            lines.append("    ,")
        # The kit's own models take the supplies as inputs, in this order.
        known = ["VPWR", "VGND", "VPB", "VNB"]
        supplies = sorted(cell.power_pins, key=lambda name: (known.index(name) if name in known else len(known), name))
        for number, name in enumerate(supplies):
            comma = "," if number < len(supplies) - 1 else ""
            lines.append(f"    input  wire {name}{comma}")
        lines.append("`endif")
    return [f"module {cell.name} ("] + lines + [");"]


def specify_block(cell):
    lines = []
    for output in cell.outputs:
        for related_pin, delays in output.paths:
            values = ", ".join(format_delay(value) for value in delays)
            lines.append(f"        ({related_pin} => {output.name}) = ({values});")
    if not lines:
        return []
    if any(len(delays) == 6 for output in cell.outputs for _, delays in output.paths):
        lines.insert(0, "        // six delays are t01, t10, t0z, tz1, t1z, tz0")
    return ["", "    specify"] + lines + ["    endspecify"]


def udp_name(cell, output):
    switching = [item for item in cell.outputs if item.three_state is not None]
    return f"{cell.name}_udp" if len(switching) == 1 else f"{cell.name}_{output.name}_udp"


def udp_inputs(cell, output):
    support = names_of(output.function) | names_of(output.three_state)
    return [name for name in cell.inputs if name in support]


def next_state(output, values, state):
    if evaluate(output.three_state, values):
        return state
    return evaluate(output.function, values)


def udp_rows(output, inputs):
    rows = []
    for levels in itertools.product("01x", repeat=len(inputs)):
        unknown = [name for name, level in zip(inputs, levels) if level == "x"]
        known = {name: int(level) for name, level in zip(inputs, levels) if level != "x"}
        resolutions = []
        for guess in itertools.product((0, 1), repeat=len(unknown)):
            resolutions.append({**known, **dict(zip(unknown, guess))})
        outcome = {}
        for state in "01x":
            states = (0, 1) if state == "x" else (int(state),)
            results = {next_state(output, values, held) for values in resolutions for held in states}
            outcome[state] = str(results.pop()) if len(results) == 1 else None
        if outcome["0"] is not None and outcome["0"] == outcome["1"] == outcome["x"]:
            rows.append((levels, "?", outcome["0"]))
        elif outcome["0"] == "0" and outcome["1"] == "1" and outcome["x"] is None:
            rows.append((levels, "?", "-"))
        else:
            rows += [(levels, state, outcome[state]) for state in "01x" if outcome[state] is not None]
    return rows


def udp_text(cell, output):
    inputs = udp_inputs(cell, output)
    if not inputs:
        raise LibertyError(f"cell {cell.name}: pin {output.name}: three_state depends on no input")
    if len(inputs) > UDP_INPUT_LIMIT:
        raise LibertyError(f"cell {cell.name}: pin {output.name}: more than {UDP_INPUT_LIMIT} inputs for a UDP")
    width = max(len(name) for name in inputs + [output.name + "+"])
    column = lambda text: f"{text:<{width}}"
    lines = [f"primitive {udp_name(cell, output)} ({', '.join([output.name] + inputs)});",
             f"    output {output.name};",
             f"    input  {', '.join(inputs)};",
             f"    reg    {output.name};",
             "",
             f"    // {output.name} keeps its last driven value while "
             f"{verilog_expression(output.three_state)} is true",
             "    table",
             f"    // {' '.join(column(name) for name in inputs)} : {column(output.name)} : {output.name}+"]
    for levels, state, value in udp_rows(output, inputs):
        lines.append(f"       {' '.join(column(level) for level in levels)} : {column(state)} : "
                     f"{column(value)};")
    lines += ["    endtable", "endprimitive"]
    return lines


def wrap(text):
    return text if IDENTIFIER.fullmatch(text) or text.startswith("1'b") else f"({text})"


def cell_module(cell, simulation):
    lines = []
    body = []
    for output in cell.outputs:
        function = verilog_expression(output.function)
        if output.function[0] == "name":
            # A bare input would pass a floating z through; a driven output reads x instead
            function = f"{function} ? 1'b1 : 1'b0"
        if output.three_state is None:
            body.append(f"    assign {output.name} = {function};")
        elif simulation:
            inputs = udp_inputs(cell, output)
            lines += udp_text(cell, output) + [""]
            body.append(f"    {udp_name(cell, output)} udp_{output.name} "
                        f"({', '.join([output.name] + inputs)});")
        else:
            # One assign: separate function and enable nets glitch through a zero-time value, and the
            # path delay then takes the wrong edge
            three_state = verilog_expression(output.three_state)
            body.append(f"    assign {output.name} = ({three_state}) ? 1'bz : {wrap(function)};")
    lines += ["`celldefine"] + module_ports(cell)
    if body:
        lines += [""] + body
    lines += specify_block(cell)
    lines += ["endmodule", "`endcelldefine"]
    return lines


def cell_file(library, cell):
    lines = ["`timescale 1ns/1ps", "`default_nettype none", ""] + cell_module(cell, False)
    lines += ["", "`default_nettype wire"]
    return header(library) + "\n".join(lines) + "\n"


def simulation_file(library, cells):
    lines = ["`timescale 1ns/1ps", "`default_nettype none"]
    for cell in cells:
        lines += [""] + cell_module(cell, True)
    lines += ["", "`default_nettype wire"]
    return header(library) + "\n".join(lines) + "\n"


def simulation_file_name(library):
    return f"{library.name.split('__')[0]}_sim.v"


# OUTPUT

def write_outputs(folder, texts):
    folder.mkdir(parents=True, exist_ok=True)
    temporary = []
    try:
        for name, text in texts.items():
            path = folder / f".{name}.partial"
            temporary.append(path)
            path.write_text(text)
        for name in texts:
            os.replace(folder / f".{name}.partial", folder / name)
    finally:
        for path in temporary:
            if path.exists():
                path.unlink()


def main():
    parser = argparse.ArgumentParser(description="Write the Verilog models of a library's cells from its Liberty.")
    parser.add_argument("--lib", required=True, help="Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v and the simulation view")
    parser.add_argument("--cells", nargs="+", help="cells to write (default: every cell)")
    arguments = parser.parse_args()

    try:
        library = read_library(arguments.lib)
        cells = library.cells
        if arguments.cells:
            known = {cell.name for cell in cells}
            for name in arguments.cells:
                if name not in known:
                    raise LibertyError(f"{library.file_name}: no cell {name}")
            cells = [cell for cell in cells if cell.name in arguments.cells]
        if not cells:
            raise LibertyError(f"{library.file_name}: no cells")
        texts = {f"{cell.name}.v": cell_file(library, cell) for cell in cells}
        texts[simulation_file_name(library)] = simulation_file(library, cells)
        write_outputs(Path(arguments.out), texts)
    except LibertyError as error:
        print(f"verilog.py: error: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"verilog.py: error: cannot write {arguments.out}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
