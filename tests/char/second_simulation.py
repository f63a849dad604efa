"""Points of the kr408 Liberty file at tt_025C_1v80 against ngspice decks written apart from the characteriser."""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent / "char"))

from liberty import (LibertyError, cell_pin, library_units, numbers, parse_liberty, power_table,  # noqa: E402
                     read_liberty, timing_table)
import spice  # noqa: E402
from spice import SpiceError, read_measures, run_ngspice  # noqa: E402

VDD = 1.8
SLEW_INDEX, LOAD_INDEX = 1, 2
DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.05           # rise_power + fall_power
EDGE_ENERGY_TOLERANCE = 0.10      # each of them alone
DISABLE_TOLERANCE = 0.05
CAPACITANCE_TOLERANCE = 0.20
DISABLE_SHARE = 0.1
AC_FREQUENCY = 10e6
SETTLED = 0.01

# The Liberty reader's errors and this script's own stop it alike.
CheckError = LibertyError


# COMPARISON
def within(liberty, second, tolerance):
    """True when the Liberty figure is within tolerance of the second simulation's, relative to the latter."""
    if not (math.isfinite(liberty) and math.isfinite(second)) or second == 0:
        raise CheckError(f"cannot compare {liberty} with {second}")
    return abs(liberty - second) <= tolerance * abs(second)


def apart(first, second, tolerance):
    """True when neither figure would pass for the other, so that a swap of the two is caught."""
    return not within(first, second, tolerance) and not within(second, first, tolerance)


# NGSPICE
def run_deck(folder, text, names):
    return read_measures(run_ngspice(folder, "deck", text), names)


def subckt_ports(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"no extracted netlist: {error}") from None
    return spice.subckt_ports(text, cell, path)


def instance(path, cell, nodes):
    ports = subckt_ports(path, cell)
    if sorted(ports) != sorted(nodes):
        raise CheckError(f"{cell} has ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
    return f"Xcell {' '.join(nodes[port] for port in ports)} {cell}"


def head(title, models, netlist):
    return [title, f".lib {models} tt", ".temp 25", f'.include "{netlist}"', f"Vsupply vdd 0 {VDD}"]


# DECKS
def inverter_deck(models, netlist, slew, load, thresholds):
    """An inverter driven up then down by a linear ramp. The supply charge is taken from each ramp's start."""
    rise_ramp = slew / (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    fall_ramp = slew / (thresholds["slew_upper_threshold_pct_fall"] - thresholds["slew_lower_threshold_pct_fall"])
    window = max(rise_ramp, fall_ramp) + 2e-9
    up = 0.5e-9
    down = up + window + 1e-9
    stop = down + window + 1e-9
    step = min(max(slew / 50, 0.2e-12), 1e-12)
    nodes = {"A": "a", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    level = {name: VDD * share for name, share in thresholds.items()}
    lines = head(f"second simulation of kr408__inv_1, {load * 1e12:g} pF, {slew * 1e9:g} ns input slew, tt 25 C",
                 models, netlist)
    lines += [f"Vin a 0 PWL(0 0 {up:.6g} 0 {up + rise_ramp:.6g} {VDD} {down:.6g} {VDD} "
              f"{down + fall_ramp:.6g} 0)",
              instance(netlist, "kr408__inv_1", nodes), f"Cload y 0 {load:.6g}",
              f".tran 0.1p {stop:.6g} 0 {step:.3g}",
              f".meas tran cell_fall trig v(a) val={level['input_threshold_pct_rise']:.6g} rise=1 "
              f"targ v(y) val={level['output_threshold_pct_fall']:.6g} fall=1",
              f".meas tran cell_rise trig v(a) val={level['input_threshold_pct_fall']:.6g} fall=1 "
              f"targ v(y) val={level['output_threshold_pct_rise']:.6g} rise=1",
              f".meas tran charge_fall integ i(vsupply) from={up:.6g} to={up + window:.6g}",
              f".meas tran charge_rise integ i(vsupply) from={down:.6g} to={down + window:.6g}",
              f".meas tran leak_high avg i(vsupply) from={up + window + 0.2e-9:.6g} to={down - 0.05e-9:.6g}",
              f".meas tran leak_low avg i(vsupply) from={down + window + 0.2e-9:.6g} to={stop - 0.05e-9:.6g}",
              f".meas tran end_fall find v(y) at={up + window:.6g}",
              f".meas tran end_rise find v(y) at={down + window:.6g}",
              ".end"]
    return "\n".join(lines) + "\n", window


def disable_deck(models, netlist, slew, thresholds):
    """A falls with B high, so ce2_1 leaves Y, which a source holds at mid-rail, from driving it low."""
    ramp = slew / (thresholds["slew_upper_threshold_pct_fall"] - thresholds["slew_lower_threshold_pct_fall"])
    start = 1e-9
    stop = start + ramp + 2e-9
    step = min(max(slew / 100, 0.1e-12), 0.5e-12)
    nodes = {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    lines = head(f"second simulation of kr408__ce2_1 disable, {slew * 1e9:g} ns input slew, tt 25 C",
                 models, netlist)
    lines += [f"Vin a 0 PWL(0 {VDD} {start:.6g} {VDD} {start + ramp:.6g} 0)", f"Vb b 0 {VDD}",
              f"Vhold y 0 {VDD / 2}", instance(netlist, "kr408__ce2_1", nodes),
              "Bmagnitude magnitude 0 V=abs(i(Vhold))",
              # The level of the second measure comes from the first, which a .meas card cannot use.
              ".control", f"tran 0.1p {stop:.6g} 0 {step:.3g}",
              f"meas tran held find v(magnitude) at={start - 50e-12:.6g}",
              f"let limit = {DISABLE_SHARE} * held",
              f"meas tran input when v(a)={VDD * thresholds['input_threshold_pct_fall']:.6g} fall=1",
              f"meas tran off when v(magnitude)=$&limit fall=1 td={start:.6g}",
              f"meas tran remaining find v(magnitude) at={stop - 0.1e-9:.6g}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_deck(models, netlist, slew, load, thresholds):
    """ce2_1 with Y left at a rail and then driven to the other one by A: B moves first, then A follows.

    B's edge kicks the floating Y past the rail, so a switch holds Y at the rail until 20 ps before A moves,
    which is where the Liberty tables start an enabled output.
    """
    rise_ramp = slew / (thresholds["slew_upper_threshold_pct_rise"] - thresholds["slew_lower_threshold_pct_rise"])
    fall_ramp = slew / (thresholds["slew_upper_threshold_pct_fall"] - thresholds["slew_lower_threshold_pct_fall"])
    window = max(rise_ramp, fall_ramp) + 2e-9
    b_up, a_up = 0.5e-9, 1.5e-9
    b_down = a_up + window + 1e-9
    a_down = b_down + 1e-9
    stop = a_down + window + 1e-9
    step = min(max(slew / 50, 0.2e-12), 1e-12)
    nodes = {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    lines = head(f"second simulation of kr408__ce2_1 enable energy, {load * 1e12:g} pF, {slew * 1e9:g} ns, tt 25 C",
                 models, netlist)
    lines += [f"Va a 0 PWL(0 0 {a_up:.6g} 0 {a_up + rise_ramp:.6g} {VDD} {a_down:.6g} {VDD} "
              f"{a_down + fall_ramp:.6g} 0)",
              f"Vb b 0 PWL(0 0 {b_up:.6g} 0 {b_up + 20e-12:.6g} {VDD} {b_down:.6g} {VDD} {b_down + 20e-12:.6g} 0)",
              instance(netlist, "kr408__ce2_1", nodes), f"Cload y 0 {load:.6g}",
              f"Vrail rail 0 PWL(0 {VDD} {b_down:.6g} {VDD} {b_down + 20e-12:.6g} 0)",
              f"Vhold hold 0 PWL(0 0 {b_up + 0.1e-9:.6g} 0 {b_up + 0.12e-9:.6g} 1 {a_up - 40e-12:.6g} 1 "
              f"{a_up - 20e-12:.6g} 0 {b_down + 0.1e-9:.6g} 0 {b_down + 0.12e-9:.6g} 1 {a_down - 40e-12:.6g} 1 "
              f"{a_down - 20e-12:.6g} 0)",
              "Shold y rail hold 0 holdswitch", ".model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13",
              f".tran 0.1p {stop:.6g} 0 {step:.3g}",
              f".meas tran charge_fall integ i(vsupply) from={a_up:.6g} to={a_up + window:.6g}",
              f".meas tran charge_rise integ i(vsupply) from={a_down:.6g} to={a_down + window:.6g}",
              f".meas tran start_fall find v(y) at={a_up:.6g}",
              f".meas tran start_rise find v(y) at={a_down:.6g}",
              f".meas tran end_fall find v(y) at={a_up + window:.6g}",
              f".meas tran end_rise find v(y) at={a_down + window:.6g}",
              ".end"]
    return "\n".join(lines) + "\n", window


def capacitance_deck(models, netlist):
    """ce2_1 with A high and B low, so Y is undriven, and a small signal on Y at mid-rail."""
    nodes = {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", "Y": "y"}
    lines = head("second simulation of kr408__ce2_1 output capacitance, driver off, tt 25 C", models, netlist)
    lines += [f"Va a 0 {VDD}", "Vb b 0 0", f"Vy y 0 DC {VDD / 2} AC 1", instance(netlist, "kr408__ce2_1", nodes),
              # .meas reads no imaginary part of a branch current, so a unit transresistance turns the
              # current into a voltage. The names in vi() stop ngspice choosing what to save, so all is saved.
              "Hsense sense 0 Vy 1", ".save all",
              f".ac lin 3 {AC_FREQUENCY / 2:.6g} {AC_FREQUENCY * 1.5:.6g}",
              f".meas ac current_imaginary find vi(sense) at={AC_FREQUENCY:.6g}", ".end"]
    return "\n".join(lines) + "\n"


# CHECKS
def checks(library, second):
    """[(name, liberty, second simulation, tolerance, unit, scale)] and the two edges that must differ."""
    inverter = cell_pin(library, "kr408__inv_1", "Y")
    _, rise = timing_table(inverter, "A", "combinational", "cell_rise", "kr408__inv_1")
    _, fall = timing_table(inverter, "A", "combinational", "cell_fall", "kr408__inv_1")
    rise_power = power_table(inverter, "A", "rise_power", "kr408__inv_1")
    fall_power = power_table(inverter, "A", "fall_power", "kr408__inv_1")
    for other in (fall, rise_power, fall_power):
        if other.index_1 != rise.index_1 or other.index_2 != rise.index_2:
            raise CheckError("the kr408__inv_1 tables do not share one grid")
    point = (SLEW_INDEX, LOAD_INDEX)
    enable = cell_pin(library, "kr408__ce2_1", "Y")
    group, disable = timing_table(enable, "A", "three_state_disable", "cell_rise", "kr408__ce2_1")
    enable_rise = power_table(enable, "A", "rise_power", "kr408__ce2_1")
    enable_fall = power_table(enable, "A", "fall_power", "kr408__ce2_1")
    for other in (enable_rise, enable_fall):
        if other.index_1 != rise.index_1 or other.index_2 != rise.index_2:
            raise CheckError("the kr408__ce2_1 energy tables do not share the inverter's grid")
    if group.simple.get("when", "B") != "B":
        raise CheckError(f"the kr408__ce2_1 disable with cell_rise is for {group.simple['when']}, not B")
    rows = [("kr408__inv_1 cell_rise", rise.at(*point), second["cell_rise"], DELAY_TOLERANCE, "ps", 1e3),
            ("kr408__inv_1 cell_fall", fall.at(*point), second["cell_fall"], DELAY_TOLERANCE, "ps", 1e3),
            ("kr408__inv_1 rise_power + fall_power", rise_power.at(*point) + fall_power.at(*point),
             second["rise_power"] + second["fall_power"], ENERGY_TOLERANCE, "fJ", 1e3),
            ("kr408__inv_1 rise_power", rise_power.at(*point), second["rise_power"], EDGE_ENERGY_TOLERANCE,
             "fJ", 1e3),
            ("kr408__inv_1 fall_power", fall_power.at(*point), second["fall_power"], EDGE_ENERGY_TOLERANCE,
             "fJ", 1e3),
            ("kr408__ce2_1 rise_power + fall_power from A", enable_rise.at(*point) + enable_fall.at(*point),
             second["enable_rise_power"] + second["enable_fall_power"], ENERGY_TOLERANCE, "fJ", 1e3),
            ("kr408__ce2_1 rise_power from A", enable_rise.at(*point), second["enable_rise_power"],
             EDGE_ENERGY_TOLERANCE, "fJ", 1e3),
            ("kr408__ce2_1 three_state_disable cell_rise", disable.at(SLEW_INDEX), second["disable"],
             DISABLE_TOLERANCE, "ps", 1e3),
            ("kr408__ce2_1 Y capacitance, driver off", numbers(enable.value("capacitance"), "capacitance")[0],
             second["capacitance"], CAPACITANCE_TOLERANCE, "fF", 1e3)]
    return rows


def second_figures(library, models, extracted, work):
    thresholds = library_units(library)
    inverter = cell_pin(library, "kr408__inv_1", "Y")
    _, grid = timing_table(inverter, "A", "combinational", "cell_rise", "kr408__inv_1")
    enable = cell_pin(library, "kr408__ce2_1", "Y")
    _, disables = timing_table(enable, "A", "three_state_disable", "cell_rise", "kr408__ce2_1")
    try:
        slew, load = grid.index_1[SLEW_INDEX] * 1e-9, grid.index_2[LOAD_INDEX] * 1e-12
        disable_slew = disables.index_1[SLEW_INDEX] * 1e-9
    except (IndexError, TypeError):
        raise CheckError("the Liberty tables have no point at slew index 1, load index 2") from None
    inverter_netlist = Path(extracted) / "kr408__inv_1.spice"
    enable_netlist = Path(extracted) / "kr408__ce2_1.spice"
    inverter_text, window = inverter_deck(models, inverter_netlist, slew, load, thresholds)
    enable_text, enable_window = enable_deck(models, enable_netlist, slew, load, thresholds)
    decks = {"inv_1": (inverter_text, ["cell_rise", "cell_fall", "charge_rise", "charge_fall", "leak_high",
                                       "leak_low", "end_rise", "end_fall"]),
             "ce2_1_disable": (disable_deck(models, enable_netlist, disable_slew, thresholds),
                               ["held", "input", "off", "remaining"]),
             "ce2_1_capacitance": (capacitance_deck(models, enable_netlist), ["current_imaginary"]),
             "ce2_1_enable": (enable_text, ["charge_rise", "charge_fall", "start_rise", "start_fall",
                                            "end_rise", "end_fall"])}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(run_deck, Path(work) / name, text, names)
                   for name, (text, names) in decks.items()}
        measured = {name: future.result() for name, future in futures.items()}

    inverter = measured["inv_1"]
    if inverter["end_fall"] > SETTLED * VDD or inverter["end_rise"] < (1 - SETTLED) * VDD:
        raise CheckError(f"kr408__inv_1 has not settled at the end of the energy window "
                         f"({inverter['end_fall']:.3f} V and {inverter['end_rise']:.3f} V)")
    # Supply current flows out of the positive node, so the supplied charge is negative.
    fall_energy = -VDD * (inverter["charge_fall"] - inverter["leak_high"] * window)
    rise_energy = -VDD * (inverter["charge_rise"] - inverter["leak_low"] * window) - load * VDD ** 2
    # Leakage over the window is some aJ and is left in.
    enabled = measured["ce2_1_enable"]
    if not (enabled["start_fall"] > 0.95 * VDD and enabled["start_rise"] < 0.05 * VDD
            and enabled["end_fall"] < SETTLED * VDD and enabled["end_rise"] > (1 - SETTLED) * VDD):
        raise CheckError(f"kr408__ce2_1 does not start at the rail it leaves or does not settle "
                         f"({enabled['start_fall']:.3f}, {enabled['end_fall']:.3f}, {enabled['start_rise']:.3f} and "
                         f"{enabled['end_rise']:.3f} V)")
    enable_fall = -VDD * enabled["charge_fall"]
    enable_rise = -VDD * enabled["charge_rise"] - load * VDD ** 2
    disabled = measured["ce2_1_disable"]
    if disabled["held"] < 1e-7 or disabled["remaining"] >= DISABLE_SHARE * disabled["held"]:
        raise CheckError(f"kr408__ce2_1 holds {disabled['held']:.3g} A before the disable and "
                         f"{disabled['remaining']:.3g} A at the end")
    # AC gives the capacitance at mid-rail, while the Liberty figure is the charge of a sweep from 0 to vdd
    # over vdd, an average over the whole swing. The two differ because junction capacitance changes with
    # bias, and the node between the pfets follows Y only while Y is high enough for the pfet that B gates
    # to conduct.
    capacitance = -measured["ce2_1_capacitance"]["current_imaginary"] / (2 * math.pi * AC_FREQUENCY)
    return {"cell_rise": inverter["cell_rise"] * 1e9, "cell_fall": inverter["cell_fall"] * 1e9,
            "rise_power": rise_energy * 1e12, "fall_power": fall_energy * 1e12,
            "enable_rise_power": enable_rise * 1e12, "enable_fall_power": enable_fall * 1e12,
            "disable": (disabled["off"] - disabled["input"]) * 1e9, "capacitance": capacitance * 1e12,
            "slew": slew, "load": load, "disable_slew": disable_slew}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="build/views/kr408/lib/kr408__tt_025C_1v80.lib")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--work", default="build/char-check")
    args = parser.parse_args(argv)

    library = read_liberty(args.lib)
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not os.environ.get("PDK_ROOT") or not models.is_file():
        raise CheckError(f"no combined models at {models}")
    for cell in ("kr408__inv_1", "kr408__ce2_1"):
        if not (Path(args.extracted) / f"{cell}.spice").is_file():
            raise CheckError(f"no extracted netlist {Path(args.extracted) / cell}.spice")
    second = second_figures(library, models, Path(args.extracted).resolve(), args.work)
    rows = checks(library, second)

    print(f"kr408__inv_1 at {second['slew'] * 1e9:g} ns and {second['load'] * 1e12:g} pF, "
          f"kr408__ce2_1 disable at {second['disable_slew'] * 1e9:g} ns")
    failures = 0
    for name, liberty, simulated, tolerance, unit, scale in rows:
        ok = within(liberty, simulated, tolerance)
        failures += not ok
        print(f"{'PASS' if ok else 'FAIL'} {name}: Liberty {liberty * scale:.4g} {unit}, "
              f"second simulation {simulated * scale:.4g} {unit}, {tolerance:.0%} allowed")
    ok = apart(second["cell_rise"], second["cell_fall"], DELAY_TOLERANCE)
    failures += not ok
    print(f"{'PASS' if ok else 'FAIL'} kr408__inv_1 rise and fall differ by more than {DELAY_TOLERANCE:.0%}: "
          f"second simulation {second['cell_rise'] * 1e3:.4g} ps and {second['cell_fall'] * 1e3:.4g} ps")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, SpiceError) as error:
        print(f"second_simulation: {error}", file=sys.stderr)
        sys.exit(1)
