#!/usr/bin/env python3
"""Delay of each kr408 cell against its kr272 source and the kit's cells, on extracted netlists."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "char"))

from spice import SpiceError, read_measures, run_ngspice, subckt_ports  # noqa: E402

KIT = "sky130_fd_sc_hd"
SOURCE_ROW = "kr272"
TARGET_ROW = "kr408"
LOAD_FF = 5.0
FANOUT = 4
EDGES = ("rise", "fall")

# TIMELINE
# The driven input rises at 2 ns and falls at 5 ns. "follow" inputs move 1 ns earlier, outside the
# energy windows.
RAMP = 50e-12
INPUT_RISE = 2e-9
INPUT_FALL = 5e-9
FOLLOW_LEAD = 1e-9
WINDOW = 1.5e-9
STOP = 8e-9
STEP = 1e-12  # print step and largest step


class BenchError(Exception):
    pass


# NETLISTS
def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise BenchError(f"{cell}: no connection for port {' '.join(missing)}")
    return f"X{name} {' '.join(nodes[port] for port in ports)} {cell}"


def area_um2(lef_text, macro, where):
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      lef_text, re.M | re.S)
    if not match:
        raise BenchError(f"no MACRO {macro} in {where}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise BenchError(f"no SIZE in MACRO {macro} of {where}")
    return float(size.group(1)) * float(size.group(2))


def worst_ratio(target, source, what):
    """Largest target over source delay across both output edges."""
    ratios = []
    for edge in EDGES:
        if edge not in target or edge not in source:
            raise BenchError(f"{what}: no {edge} delay on both rows")
        if target[edge] <= 0 or source[edge] <= 0:
            raise BenchError(f"{what}: {edge} delay is not positive ({target[edge]}, {source[edge]})")
        ratios.append(target[edge] / source[edge])
    return max(ratios)


# DECK
class Case:
    def __init__(self, cell, row, load, arc, subckt, ports, load_cell, load_ports):
        self.cell = cell
        self.row = row
        self.load = load
        self.arc = arc
        self.subckt = subckt
        self.ports = ports
        self.load_cell = load_cell
        self.load_ports = load_ports
        self.name = f"{cell}_{row}_{load}".lower()


def pwl(levels_at):
    return "PWL(" + " ".join(f"{time:.4g} {level:.4g}" for time, level in levels_at) + ")"


def case_lines(case, vdd, driver_ports):
    arc = case.arc
    name = case.name
    nodes = {"VGND": "0", "VNB": "0", "VPWR": f"vdd_{name}", "VPB": f"vdd_{name}"}
    nodes[arc["input"]] = f"in_{name}"
    nodes[arc["output"]] = f"out_{name}"
    for pin in arc.get("follow", []):
        nodes[pin] = "follow"
    for pin in arc.get("high", []):
        nodes[pin] = "vpwr"
    for pin in arc.get("low", []):
        nodes[pin] = "0"

    lines = [f"* {case.subckt}, {case.load}",
             f"Vdd_{name} vdd_{name} 0 {vdd}"]
    lines.append(instance(f"drv_{name}", f"{KIT}__inv_1", driver_ports,
                          {"A": "src", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                           "Y": f"in_{name}"}))
    lines.append(instance(f"dut_{name}", case.subckt, case.ports, nodes))
    if case.load == "5ff":
        lines.append(f"Cload_{name} out_{name} 0 {LOAD_FF}f")
    else:
        for copy in range(FANOUT):
            lines.append(instance(f"load_{name}_{copy}", case.load_cell, case.load_ports,
                                  {"A": f"out_{name}", "VGND": "0", "VNB": "0", "VPB": "vpwr",
                                   "VPWR": "vpwr", "Y": f"open_{name}_{copy}"}))
    return lines


def case_measures(case, vdd):
    name = case.name
    half = vdd / 2
    input_edge = {"rise": "rise", "fall": "fall"}
    if case.arc["inverting"]:
        input_edge = {"rise": "fall", "fall": "rise"}
    lines = []
    for edge in EDGES:
        lines.append(f".meas tran {name}_{edge} trig v(in_{name}) val={half} {input_edge[edge]}=1 "
                     f"targ v(out_{name}) val={half} {edge}=1")
    lines.append(f".meas tran {name}_slew_in trig v(in_{name}) val={0.2 * vdd} rise=1 "
                 f"targ v(in_{name}) val={0.8 * vdd} rise=1")
    for label, start in (("q1", INPUT_RISE), ("q2", INPUT_FALL)):
        lines.append(f".meas tran {name}_{label} integ i(Vdd_{name}) "
                     f"from={start - 0.05e-9:.4g} to={start + WINDOW:.4g}")
    return lines


def measure_names(cases):
    names = []
    for case in cases:
        names += [f"{case.name}_{edge}" for edge in EDGES]
        names += [f"{case.name}_slew_in", f"{case.name}_q1", f"{case.name}_q2"]
    return names


def deck(cases, corner, vdd, includes, driver_ports):
    lines = [f"compare bench, {corner}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f"Vpwr vpwr 0 {vdd}",
              "Vsrc src 0 " + pwl([(0, vdd), (INPUT_RISE - RAMP / 2, vdd), (INPUT_RISE + RAMP / 2, 0),
                                    (INPUT_FALL - RAMP / 2, 0), (INPUT_FALL + RAMP / 2, vdd)]),
              "Vfollow follow 0 " + pwl([(0, 0), (INPUT_RISE - FOLLOW_LEAD, 0),
                                          (INPUT_RISE - FOLLOW_LEAD + RAMP, vdd),
                                          (INPUT_FALL - FOLLOW_LEAD, vdd),
                                          (INPUT_FALL - FOLLOW_LEAD + RAMP, 0)])]
    for case in cases:
        lines += case_lines(case, vdd, driver_ports)
    lines.append(f".tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}")
    for case in cases:
        lines += case_measures(case, vdd)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# RUN
def simulate(deck_text, folder, names):
    return read_measures(run_ngspice(folder, "compare", deck_text), names)


def read_netlist(path, source=None):
    if not path.is_file():
        raise BenchError(f"no extracted netlist {path}")
    if source is not None and source.stat().st_mtime > path.stat().st_mtime:
        raise BenchError(f"{path} is older than {source}: extract it again")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="+", required=True, help="cells without the row, as inv_1")
    parser.add_argument("--kit", nargs="*", default=[], help="cells also measured as the kit's own")
    parser.add_argument("--arcs", type=Path, default=Path("benches/compare/arcs.toml"))
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--sources", type=Path, default=Path(f"cells/{SOURCE_ROW}"))
    parser.add_argument("--target-lef", type=Path, default=Path(f"build/views/{TARGET_ROW}/lef"))
    parser.add_argument("--source-lef", type=Path, default=Path(f"build/{SOURCE_ROW}/lef"))
    parser.add_argument("--kit-lef", type=Path)
    args = parser.parse_args(argv)

    environment = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set: the bench runs under signoff")
        environment[key] = os.environ[key]
    vdd = float(environment["SIGNOFF_VDD"])
    kit_lef = args.kit_lef or Path(os.environ.get("PDK_ROOT", "")) / f"sky130A/libs.ref/{KIT}/lef/{KIT}.lef"

    arcs = tomllib.loads(args.arcs.read_text())
    for cell in args.cells:
        if cell not in arcs:
            raise BenchError(f"{args.arcs} has no arc for {cell}")
    for cell in args.kit:
        if cell not in args.cells:
            raise BenchError(f"kit cell {cell} has no kr408 cell in --cells")
    target_text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    includes = [environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]]

    # NETLISTS OF EACH ROW
    texts = {TARGET_ROW: {}, SOURCE_ROW: {}, "kit": {}}
    needed = set(args.cells) | {"inv_1"}
    for cell in sorted(needed):
        texts[TARGET_ROW][cell] = target_text
        path = args.extracted / f"{SOURCE_ROW}__{cell}.spice"
        texts[SOURCE_ROW][cell] = read_netlist(path, args.sources / f"{SOURCE_ROW}__{cell}.mag")
        includes.append(str(path.resolve()))
    for cell in sorted(set(args.kit) | {"inv_1"}):
        path = args.extracted / f"{KIT}__{cell}.spice"
        texts["kit"][cell] = read_netlist(path)
        includes.append(str(path.resolve()))
    prefix = {TARGET_ROW: TARGET_ROW, SOURCE_ROW: SOURCE_ROW, "kit": KIT}

    def subckt(row, cell):
        name = f"{prefix[row]}__{cell}"
        return name, subckt_ports(texts[row][cell], name, f"the {row} netlist of {cell}")

    driver_ports = subckt("kit", "inv_1")[1]

    # CASES
    cases = []
    for cell in args.cells:
        rows = [TARGET_ROW, SOURCE_ROW] + (["kit"] if cell in args.kit else [])
        for row in rows:
            name, ports = subckt(row, cell)
            load_name, load_ports = subckt(row, "inv_1")
            for load in ("5ff", "fo4"):
                cases.append(Case(cell, row, load, arcs[cell], name, ports, load_name, load_ports))

    folder = Path(environment["SIGNOFF_DIR"])
    values = simulate(deck(cases, environment["SIGNOFF_CORNER"], vdd, includes, driver_ports), folder,
                      measure_names(cases))

    # FIGURES
    delays = {}
    for case in cases:
        delays[case.cell, case.row, case.load] = {
            edge: values[f"{case.name}_{edge}"] * 1e12 for edge in EDGES}
        for edge in EDGES:
            print(f"{case.cell}_{case.row}_{case.load.replace('ff', 'fF')}_{edge}_ps = "
                  f"{delays[case.cell, case.row, case.load][edge]:.2f}")
        print(f"{case.cell}_{case.row}_{case.load.replace('ff', 'fF')}_input_slew_ps = "
              f"{values[f'{case.name}_slew_in'] * 1e12:.2f}")
        if case.load == "5ff":
            energy = -(values[f"{case.name}_q1"] + values[f"{case.name}_q2"]) * vdd * 1e15
            print(f"{case.cell}_{case.row}_energy_fJ = {energy:.3f}")

    for cell in args.cells:
        for load, label in (("5ff", ""), ("fo4", "fo4_")):
            ratio = worst_ratio(delays[cell, TARGET_ROW, load], delays[cell, SOURCE_ROW, load],
                                f"{cell} at {load}")
            print(f"ratio_{label}{cell} = {ratio:.4f}")
            if cell in args.kit:
                ratio = worst_ratio(delays[cell, TARGET_ROW, load], delays[cell, "kit", load],
                                    f"{cell} against the kit at {load}")
                print(f"ratio_kit_{label}{cell} = {ratio:.4f}")

    # AREAS
    for cell in args.cells:
        lefs = [(TARGET_ROW, args.target_lef / f"{TARGET_ROW}__{cell}.lef"),
                (SOURCE_ROW, args.source_lef / f"{SOURCE_ROW}__{cell}.lef")]
        if cell in args.kit:
            lefs.append(("kit", kit_lef))
        for row, lef in lefs:
            if not lef.is_file():
                raise BenchError(f"no LEF {lef}")
            area = area_um2(lef.read_text(), f"{prefix[row]}__{cell}", lef)
            print(f"{cell}_{row}_area_um2 = {area:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SpiceError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
