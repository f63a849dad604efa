#!/usr/bin/env python3
"""Liberty enable and disable points against ngspice runs that start from the side state's operating point."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "char"))

from liberty import LibertyError, cell_pin, library_units, read_liberty, timing_table  # noqa: E402
from spice import SpiceError, read_measures, run_ngspice, subckt_ports  # noqa: E402

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
ARCS = ("three_state_enable", "three_state_disable")
TABLES = ("cell_rise", "cell_fall")
RELATIVE, ABSOLUTE = 0.05, 2e-12   # the specification's 5% or 2 ps
EDGE_AT = 0.2e-9
HOLD_OPENS = 20e-12               # the hold switch is open this long before the edge
SETTLE = 3e-9
SETTLE_PER_FARAD = 40e-9 / 1e-12
STEP = 1e-12
DISABLE_SHARE = 0.1
HELD_AT_LEAST = 1e-7
SETTLED = 0.1


class BenchError(Exception):
    pass


# POINTS
def read_points(path):
    try:
        points = tomllib.loads(Path(path).read_text()).get("point")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the points: {error}") from None
    if not points:
        raise BenchError(f"{path} holds no [[point]]")
    names = set()
    for number, point in enumerate(points, 1):
        where = f"{path} point {number}"
        for key in ("name", "cell", "arc", "related", "table", "levels", "moves", "slew_ns"):
            if key not in point:
                raise BenchError(f"{where} has no {key}")
        if point["name"] in names or not re.fullmatch(r"[a-z][a-z0-9_]*", point["name"]):
            raise BenchError(f"{where}: name {point['name']!r} is repeated or not a lower-case word")
        names.add(point["name"])
        if point["arc"] not in ARCS or point["table"] not in TABLES:
            raise BenchError(f"{where}: arc must be one of {', '.join(ARCS)} and table one of {', '.join(TABLES)}")
        if (point["arc"] == "three_state_enable") != ("load_pf" in point):
            raise BenchError(f"{where}: an enable point needs load_pf and a disable point has none")
        numbers = [point["slew_ns"]] + ([point["load_pf"]] if "load_pf" in point else [])
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                   for value in numbers):
            raise BenchError(f"{where}: slew_ns and load_pf must be numbers above zero")
        levels, moves = point["levels"], point["moves"]
        if not all(level in (0, 1) and not isinstance(level, bool) for level in (*levels.values(), *moves.values())):
            raise BenchError(f"{where}: levels and moves must be 0 or 1")
        if point["related"] not in moves or any(pin not in levels or levels[pin] == level for pin, level in moves.items()):
            raise BenchError(f"{where}: moves must hold the related pin and change only pins of levels")
    return points


def output_of(point, ports):
    signals = [port for port in ports if port not in SUPPLIES]
    strangers = sorted(set(point["levels"]) - set(signals))
    if strangers:
        raise BenchError(f"{point['name']}: {' '.join(strangers)} is no port of {point['cell']}")
    outputs = [port for port in signals if port not in point["levels"]]
    if len(outputs) != 1:
        raise BenchError(f"{point['name']}: levels must give every input of {point['cell']}, which leaves "
                         f"{' '.join(outputs) or 'no port'} as its output")
    return outputs[0]


# LIBERTY
def index_of(values, wanted, what):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-6):
            return index
    raise BenchError(f"{what}: {wanted:g} is no point of the index ({', '.join(f'{v:g}' for v in values)})")


def table_value(library, point, output):
    """The Liberty delay of the point, in seconds."""
    what = f"{point['name']} ({point['cell']} {point['related']} {point['arc']} {point['table']})"
    pin = cell_pin(library, point["cell"], output)
    group, found = timing_table(pin, point["related"], point["arc"], point["table"], what, when=point.get("when"))
    if group.simple.get("when") != point.get("when"):
        raise BenchError(f"{what}: the group's when is {group.simple.get('when')!r}, not {point.get('when')!r}")
    i = index_of(found.index_1, point["slew_ns"], f"{what} slew")
    if point["arc"] == "three_state_disable":
        if found.index_2 is not None:
            raise BenchError(f"{what}: a disable table over load")
        return found.at(i) * 1e-9
    j = index_of(found.index_2 or [], point["load_pf"], f"{what} load")
    return found.at(i, j) * 1e-9


# DECK
def ramp_of(slew, thresholds, rising):
    kind = "rise" if rising else "fall"
    return slew / (thresholds[f"slew_upper_threshold_pct_{kind}"] - thresholds[f"slew_lower_threshold_pct_{kind}"])


def point_lines(number, point, ports, output, vdd, thresholds):
    """Devices and measures of one point. The transient's operating point at t = 0 is the side state."""
    tag = f"p{number}"
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", output: f"out_{tag}"}
    devices = []
    for pin, level in point["levels"].items():
        node = f"in_{tag}_{pin.lower()}"
        nodes[pin] = node
        start = vdd * level
        if pin in point["moves"]:
            end = vdd * point["moves"][pin]
            ramp = ramp_of(point["slew_ns"] * 1e-9, thresholds, end > start)
            devices.append(f"V{tag}_{pin.lower()} {node} 0 PWL(0 {start:.6g} {EDGE_AT:.6g} {start:.6g} "
                           f"{EDGE_AT + ramp:.6g} {end:.6g})")
        else:
            devices.append(f"V{tag}_{pin.lower()} {node} 0 {start:.6g}")
    devices.append(f"X{tag} {' '.join(nodes[port] for port in ports)} {point['cell']}")

    related = point["related"]
    rising_in = point["moves"][related] == 1
    edge = "rise" if rising_in else "fall"
    into = vdd * thresholds[f"input_threshold_pct_{edge}"]
    measures = [f"meas tran {tag}_in when v(in_{tag}_{related.lower()})={into:.6g} {edge}=1 td={EDGE_AT:.6g}"]
    if point["arc"] == "three_state_enable":
        falling = point["table"] == "cell_fall"
        rail = vdd if falling else 0.0
        out_edge = "fall" if falling else "rise"
        level = vdd * thresholds[f"output_threshold_pct_{out_edge}"]
        devices += [f"C{tag} out_{tag} 0 {point['load_pf'] * 1e-12:.6g}",
                    f"V{tag}_rail rail_{tag} 0 {rail:.6g}",
                    f"V{tag}_hold hold_{tag} 0 PWL(0 1 {EDGE_AT - 2 * HOLD_OPENS:.6g} 1 {EDGE_AT - HOLD_OPENS:.6g} 0)",
                    f"S{tag} out_{tag} rail_{tag} hold_{tag} 0 holdswitch"]
        measures += [f"meas tran {tag}_out when v(out_{tag})={level:.6g} {out_edge}=1 td={EDGE_AT:.6g}",
                     f"meas tran {tag}_start find v(out_{tag}) at={EDGE_AT:.6g}"]
    else:
        # Liberty's cell_rise of a disable is from 0 and cell_fall from 1; the output is held at mid-rail.
        devices += [f"V{tag}_mid out_{tag} 0 {vdd / 2:.6g}",
                    f"B{tag}_held held_{tag} 0 V=abs(i(V{tag}_mid))"]
        measures += [f"meas tran {tag}_held find v(held_{tag}) at={EDGE_AT - 10e-12:.6g}",
                     f"let {tag}_limit = {DISABLE_SHARE} * {tag}_held",
                     f"meas tran {tag}_out when v(held_{tag})=$&{tag}_limit fall=1 td={EDGE_AT:.6g}"]
    return devices, measures


def stop_of(points, thresholds):
    return EDGE_AT + max(ramp_of(point["slew_ns"] * 1e-9, thresholds, True) for point in points) + SETTLE + \
        SETTLE_PER_FARAD * max(point.get("load_pf", 0.0) * 1e-12 for point in points)


def deck(points, ports, outputs, vdd, corner, includes, thresholds):
    lines = [f"standing-state bench, {corner}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f"Vpwr vpwr 0 {vdd:.6g}", ".model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    measures = []
    for number, point in enumerate(points):
        devices, more = point_lines(number, point, ports[point["cell"]], outputs[point["name"]], vdd, thresholds)
        lines += devices
        measures += more
    stop = stop_of(points, thresholds)
    lines += [".control", f"tran 0.1p {stop:.6g} 0 {STEP:.3g}"] + measures
    for number, point in enumerate(points):
        tag = f"p{number}"
        if point["arc"] == "three_state_enable":
            lines.append(f"meas tran {tag}_end find v(out_{tag}) at={stop - 10e-12:.6g}")
        else:
            lines.append(f"meas tran {tag}_end find v(held_{tag}) at={stop - 10e-12:.6g}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


# RUN
def simulate(text, folder, names):
    return read_measures(run_ngspice(folder, "standing", text), names)


# FIGURES
def delay_of(point, values, tag, vdd):
    """Input threshold to output threshold, or to where the held current falls to a tenth."""
    name = point["name"]
    if point["arc"] == "three_state_enable":
        rail = vdd if point["table"] == "cell_fall" else 0.0
        if abs(values[f"{tag}_start"] - rail) > 0.05 * vdd:
            raise BenchError(f"{name}: the output is at {values[f'{tag}_start']:.3f} V at the edge, not held at its rail")
        if abs(values[f"{tag}_end"] - (vdd - rail)) > SETTLED * vdd:
            raise BenchError(f"{name}: the output ends at {values[f'{tag}_end']:.3f} V, not at the other rail")
    else:
        if values[f"{tag}_held"] < HELD_AT_LEAST:
            raise BenchError(f"{name}: {values[f'{tag}_held']:.3g} A holds the output before the edge, "
                             "so it is not driven")
        if values[f"{tag}_end"] >= DISABLE_SHARE * values[f"{tag}_held"]:
            raise BenchError(f"{name}: the output is still driven at the end ({values[f'{tag}_end']:.3g} A)")
    return values[f"{tag}_out"] - values[f"{tag}_in"]


def error_share(simulated, table):
    """The table's error over what the specification allows, 5% of the simulated delay or 2 ps."""
    return abs(table - simulated) / max(RELATIVE * abs(simulated), ABSOLUTE)


def worst(shares):
    """The name and share of the largest; ties go to the first."""
    if not shares:
        raise BenchError("no point to judge")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=Path, default=Path("benches/standing/points.toml"))
    parser.add_argument("--lib", default="views/kr408/lib/kr408__{corner}.lib")
    args = parser.parse_args(argv)

    environment = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set: the bench runs under signoff")
        environment[key] = os.environ[key]
    vdd = float(environment["SIGNOFF_VDD"])
    corner = environment["SIGNOFF_CORNER"]
    points = read_points(args.points)
    library = read_liberty(args.lib.format(corner=corner))
    thresholds = library_units(library)
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()

    ports, outputs, tables = {}, {}, {}
    for point in points:
        if point["cell"] not in ports:
            ports[point["cell"]] = subckt_ports(netlist, point["cell"], environment["SIGNOFF_NETLIST"])
        outputs[point["name"]] = output_of(point, ports[point["cell"]])
        tables[point["name"]] = table_value(library, point, outputs[point["name"]])

    text, _ = deck(points, ports, outputs, vdd, corner,
                   [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]], thresholds)
    names = []
    for number, point in enumerate(points):
        tag = f"p{number}"
        names += [f"{tag}_in", f"{tag}_out", f"{tag}_end"]
        names += [f"{tag}_start"] if point["arc"] == "three_state_enable" else [f"{tag}_held"]
    values = simulate(text, Path(environment["SIGNOFF_DIR"]), names)

    shares = {}
    for number, point in enumerate(points):
        name = point["name"]
        simulated = delay_of(point, values, f"p{number}", vdd)
        shares[name] = error_share(simulated, tables[name])
        print(f"{name}_cell_ps = {simulated * 1e12:.2f}")
        print(f"{name}_table_ps = {tables[name] * 1e12:.2f}")
        print(f"{name}_error_share = {shares[name]:.3f}")
    name, share = worst(shares)
    print(f"worst point: {name}")
    print(f"worst_error_share = {share:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, LibertyError, SpiceError, OSError, ValueError) as error:
        print(f"standing: {error}", file=sys.stderr)
        sys.exit(1)
