"""ngspice runner"""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?mi)^\s*error\b.*$|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"^\s*\S+ failed\b.*$|unable to open input file|mismatched XSPICE/co-simulator")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n"
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    pass


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / CELL_LIBRARY


def kit_cells(names, present=""):
    """Subcircuits of the named kit standard cells, less those already defined in present"""
    wanted = [name for name in names if not re.search(rf"(?mi)^\.subckt\s+{name}\s", present)]
    if not wanted:
        return ""
    try:
        text = kit_library().read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the kit's standard cells: {error}") from None
    cells = []
    for name in wanted:
        match = re.search(rf"(?mis)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise SimulationError(f"{name} is not in {kit_library()}")
        cells.append(match[0])
    return "\n\n".join(cells) + "\n"


def write_kit_cells(folder, names):
    path = Path(folder) / "kit_cells.spice"
    path.write_text(kit_cells(names))
    return path


def start(deck):
    """Start ngspice in batch mode on deck, one thread, in the deck's folder"""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SimulationError(f"{deck} does not exist")
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent))
    with open(deck.with_suffix(".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)


def finish(deck, process, ignore=None):
    """Wait for a run and return its log and CPU seconds; raise on any failure that the log shows

    ignore is a pattern of log lines that a caller checks itself (such as the co-simulation's
    time reversals), removed before the failure checks.
    """
    deck = Path(deck).resolve()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = deck.with_suffix(".log")
    text = log.read_text(errors="replace")
    checked = re.sub(ignore, "", text) if ignore else text
    if process.returncode:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck.name}, see {log}")
    match = FAILURE.search(checked)
    if match:
        raise SimulationError(f"ngspice reported '{match[0].strip()}' on {deck.name}, see {log}")
    return text, usage.ru_utime + usage.ru_stime


def run(deck, ignore=None):
    return finish(deck, start(deck), ignore)
