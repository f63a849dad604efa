"""SPICE netlists and ngspice logs as the characteriser, the benches and the second simulation read them."""

import math
import re
import subprocess


class SpiceError(Exception):
    pass


def subckt_ports(text, cell, where):
    """The ports of .subckt cell in a netlist's text, continuation lines included and parameters left out."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SpiceError(f"no .subckt {cell} in {where}")


MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)", re.I)


def read_measures(log, names):
    """The first 'name = value' line of each name in an ngspice log; every name must have a finite number."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in names or match.group(1).lower() in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"ngspice gave no number for {match.group(1)}: {line.strip()}") from None
        if not math.isfinite(value):
            raise SpiceError(f"ngspice gave {value} for {match.group(1)}")
        found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice gave no value for {' '.join(missing)}")
    return found


# The kit's models parse only in HSPICE compatibility mode, set before the deck is read.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bfailed\b|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"can't find|not found|unknown|undefined", re.I)


def ngspice_failure(log, code):
    """The first sign of a failed run in an ngspice log and its exit code, or None."""
    for line in log.splitlines():
        if FAILURE.search(line):
            return line.strip()
    if code < 0:
        return f"signal {-code}"
    if code != 0:
        return f"exit {code}"
    return None


def run_ngspice(folder, name, text):
    """ngspice -b on text written to folder/name.spice, one thread; the log, also written to folder/name.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.spice").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"ngspice did not run in {folder}: {error}") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = ngspice_failure(log, result.returncode)
    if failure:
        raise SpiceError(f"ngspice failed ({failure}); see {folder / f'{name}.log'}")
    return log
