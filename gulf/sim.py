"""Run ngspice decks for the command benches and read back what they wrote."""
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

# seconds between the heartbeat lines of a long run
HEARTBEAT_S = 60.0
# an operating point that failed and fell back to a transient one leaves latches and ICs unsettled
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|unable to open|undefined parameter|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname|ic on non-existent node|no such vector|"
                   r"transient op started", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class SimulationError(RuntimeError):
    """An ngspice run whose results must not be used."""


def environment():
    """Where the run folder, header and netlist are, from signoff's variables."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def header_at(header_text, vdd=None, temp=None):
    """The corner's header with its supply or temperature replaced, the mismatch draw kept."""
    text = header_text
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("header: expected exactly one .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("header: expected exactly one '.param vdd=' line")
    return text


def level_includes(netlist, *names):
    """Include lines for the levels typed out in cells/, except those the netlist already defines.

    A level with a drawn layout comes extracted in signoff's netlist, and its schematic must
    then stay out of the deck.
    """
    root = Path(__file__).resolve().parent.parent
    text = Path(netlist).read_text().lower()
    return [f".include {root / 'cells' / f'{name}.spice'}" for name in names
            if f".subckt {name.lower()} " not in text]


def column_extracted(netlist=None):
    """Whether the netlist brings the drawn column, extracted and flat, in place of its schematic."""
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).exists():
        return False
    return ".subckt gulf_column " in Path(netlist).read_text().lower()


def column_node(instance, inner, extracted):
    """A node inside a column instance: the extracted column names x1.n as x1_n."""
    return f"{instance}.{inner.replace('.', '_') if extracted else inner}"


def check_log(text, name):
    """Raise on any line that voids a run, or on a run that never finished."""
    found = ERROR.search(text)
    if found:
        start = text.rfind("\n", 0, found.start()) + 1
        end = text.find("\n", found.end())
        line = text[start:end if end >= 0 else len(text)].strip()
        raise SimulationError(f"{name}: ngspice failed: {line[:200]}")
    if "gulf_done" not in text:
        raise SimulationError(f"{name}: ngspice stopped before the end of its control block")


def run(deck_text, folder, name, minutes=30, heartbeat=None):
    """Run one deck in batch mode; returns the log text. The deck must echo gulf_done last.

    heartbeat, if given, is printed with the minutes run at each whole minute, since ngspice under
    signoff's start-up file (set norefvalue) reports nothing until it ends. A run that stops is a
    failure, and the deck is never run again with other settings.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    started = time.monotonic()
    with subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True) as process:
        # communicate keeps what it has read when it times out, so it is called again after each beat
        while True:
            left = minutes * 60 - (time.monotonic() - started)
            try:
                stdout, stderr = process.communicate(timeout=max(min(HEARTBEAT_S, left), 0.0))
                break
            except subprocess.TimeoutExpired:
                if time.monotonic() - started >= minutes * 60:
                    process.kill()
                    process.communicate()
                    raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
                if heartbeat:
                    print(f"{heartbeat}, {(time.monotonic() - started) / 60:.0f} min so far", flush=True)
    text = stdout + stderr
    log.write_text(text)
    check_log(text, name)
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {process.returncode}")
    return text


def values(text):
    """Every 'name = number' line of a log; a name printed twice keeps its last value."""
    found = {}
    for key, word in VALUE.findall(text):
        try:
            found[key.lower()] = float(word)
        except ValueError:
            continue
    return found


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: names and a 2-D array."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name}: missing")
    lines = path.read_text().strip().split("\n")
    if len(lines) < 3:
        raise SimulationError(f"{path.name}: no data")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise SimulationError(f"{path.name}: line {number} has {len(row)} values for {len(names)} names")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise SimulationError(f"{path.name}: a value is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: a value is not finite")
    return [name.lower() for name in names], data


def columns(table, required):
    """The table's vectors by name; every required one must be there."""
    names, data = table
    found = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in found]
    if missing:
        raise SimulationError(f"vectors not saved: {', '.join(missing)}")
    return found
