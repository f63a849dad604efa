"""The compare bench's inv_1 figures at tt_025C_1v80 against a separately written ngspice deck."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
EXTRACTED = ROOT / "build/extracted"
VDD = 1.8
DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.03

# AREAS FROM THE SITE COUNT
# kr408__inv_1 and kr272__inv_1 are three sites of 0.46 um; the kit's inv_1 is three unithd sites.
AREAS = {"inv_1_kr408_area_um2": 3 * 0.46 * 4.08,
         "inv_1_kr272_area_um2": 3 * 0.46 * 2.72,
         "inv_1_kit_area_um2": 3 * 0.46 * 2.72}

# The second deck takes the models through the kit's .lib entry and dumps the waveforms, so that the
# crossings, slew and supply charge are worked out here from the samples.
SECOND_DECK = """second simulation of kr408__inv_1, 5 fF, tt 25 C 1.80 V
.lib "{models}" tt
.include "{driver}"
.include "{cell}"
.temp 25
Vpwr vpwr 0 1.8
Vcell vcell 0 1.8
Vsource source 0 PWL(0 1.8 1.975n 1.8 2.025n 0 4.975n 0 5.025n 1.8)
Xdriver source 0 0 vpwr vpwr a sky130_fd_sc_hd__inv_1
Xcell a 0 0 vcell vcell y kr408__inv_1
Cload y 0 5f
.tran 0.2p 8n 0 0.2p
.control
set num_threads=1
set wr_singlescale
option numdgt=12
run
wrdata waves.txt v(a) v(y) i(Vcell)
.endc
.end
"""


def fail(message):
    print(f"second_simulation: {message}", file=sys.stderr)
    sys.exit(1)


def crossing(times, values, level, rising, after):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    fail(f"no {'rising' if rising else 'falling'} crossing of {level} V after {after} s")


def charge(times, currents, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            total += 0.5 * (currents[index - 1] + currents[index]) * (high - low)
    return total


def bench_figures(work):
    header = work / "header.spice"
    header.write_text(f'.lib "{models_path()}" tt\n.temp 25\n.param vdd=1.8\n')
    environment = dict(os.environ, SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(EXTRACTED / "kr408__inv_1.spice"),
                       SIGNOFF_DIR=str(work / "bench"), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt_025C_1v80")
    result = subprocess.run([sys.executable, "benches/compare/compare.py", "--cells", "inv_1", "--kit", "inv_1"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the compare bench failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if not match:
            fail(f"unparsed line from the compare bench: {line}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def models_path():
    models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        fail(f"no combined models at {models}")
    return models


def second_figures(work):
    for name in ("sky130_fd_sc_hd__inv_1", "kr408__inv_1"):
        if not (EXTRACTED / f"{name}.spice").is_file():
            fail(f"no extracted netlist {EXTRACTED / name}.spice: run make extracted")
    folder = work / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "second.spice").write_text(SECOND_DECK.format(
        models=models_path(), driver=EXTRACTED / "sky130_fd_sc_hd__inv_1.spice",
        cell=EXTRACTED / "kr408__inv_1.spice"))
    result = subprocess.run(["ngspice", "-b", "second.spice"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "waves.txt").is_file():
        fail(f"ngspice failed on the second deck: {(result.stdout + result.stderr)[-800:]}")

    times, inputs, outputs, currents = [], [], [], []
    for line in (folder / "waves.txt").read_text().splitlines():
        fields = line.split()
        try:
            time, input_volts, output_volts, current = (float(field) for field in fields)
        except ValueError:
            if times:
                fail(f"unparsed waveform line: {line}")
            continue
        times.append(time)
        inputs.append(input_volts)
        outputs.append(output_volts)
        currents.append(current)
    if len(times) < 1000:
        fail(f"only {len(times)} waveform samples")

    half = VDD / 2
    input_rise = crossing(times, inputs, half, True, 1.5e-9)
    input_fall = crossing(times, inputs, half, False, 4.5e-9)
    figures = {
        "inv_1_kr408_5fF_fall_ps": (crossing(times, outputs, half, False, input_rise) - input_rise) * 1e12,
        "inv_1_kr408_5fF_rise_ps": (crossing(times, outputs, half, True, input_fall) - input_fall) * 1e12,
        "inv_1_kr408_5fF_input_slew_ps": (crossing(times, inputs, 0.8 * VDD, True, 1.5e-9)
                                          - crossing(times, inputs, 0.2 * VDD, True, 1.5e-9)) * 1e12,
    }
    supplied = charge(times, currents, 1.95e-9, 3.5e-9) + charge(times, currents, 4.95e-9, 6.5e-9)
    figures["inv_1_kr408_energy_fJ"] = -supplied * VDD * 1e15
    return figures


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as name:
        work = Path(name)
        bench = bench_figures(work)
        second = second_figures(work)
        for figure, expected in second.items():
            tolerance = ENERGY_TOLERANCE if figure.endswith("_fJ") else DELAY_TOLERANCE
            measured = bench.get(figure)
            ok = measured is not None and abs(measured - expected) <= tolerance * abs(expected)
            failures += not ok
            print(f"{'PASS' if ok else 'FAIL'} {figure}: bench {measured}, second simulation {expected:.2f}")
        for figure, expected in AREAS.items():
            measured = bench.get(figure)
            ok = measured is not None and abs(measured - expected) < 1e-3
            failures += not ok
            print(f"{'PASS' if ok else 'FAIL'} {figure}: bench {measured}, site count {expected:.4f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
