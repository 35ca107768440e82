"""ngspice runner"""

import os
import re
import select
import subprocess
from collections import deque
from pathlib import Path

FAILURE = re.compile(r"(?mi)^\s*error\b.*$|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"^\s*\S+ failed\b.*$|unable to open input file|mismatched XSPICE/co-simulator")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1\n"
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice honours no count of time points or total iterations (itl5 is accepted and ignored), so
# each run is watched instead. In batch mode ngspice prints "Reference value" with its simulated time
# about twice a second, and a run whose time has moved less than STALL_ADVANCE_S over STALL_POLLS
# polls is stopped. Five minutes without progress is far beyond any op point or library load of the
# benches, and well inside every bench's time-out.
PROGRESS = re.compile(rb"Reference value\s*:\s*(\S+)")
POLL_S = 10.0
STALL_POLLS = 30
STALL_ADVANCE_S = 10e-12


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


class Progress:
    """Simulated time that a run's log reports, polled from the end of the log"""

    def __init__(self, log, polls=STALL_POLLS, advance=STALL_ADVANCE_S):
        self.log, self.advance, self.read = Path(log), advance, 0
        self.latest = None
        self.history = deque(maxlen=polls + 1)

    def poll(self):
        """Read what the log has gained, and return True when the run has stalled"""
        try:
            with open(self.log, "rb") as stream:
                stream.seek(self.read)
                text = stream.read()
        except OSError:
            text = b""

        # Read up to the last line end only, since ngspice may be writing the next value
        text = text[:max(text.rfind(b"\r"), text.rfind(b"\n")) + 1]
        self.read += len(text)
        for value in PROGRESS.findall(text):
            try:
                self.latest = float(value)
            except ValueError:
                continue
        self.history.append(self.latest)
        return self.stalled()

    def stalled(self):
        if len(self.history) < self.history.maxlen:
            return False
        known = [value for value in self.history if value is not None]
        if not known:
            return True
        if len(known) < len(self.history):
            return False

        # A fall is the start of the next analysis, which is progress
        if any(later < earlier for earlier, later in zip(known, known[1:])):
            return False
        return known[-1] - known[0] < self.advance


def watch(process, log, poll=POLL_S, polls=STALL_POLLS, advance=STALL_ADVANCE_S):
    """Wait for a run to end, polling its progress, and stop it when its simulated time stalls

    Return whether the run was stopped, and the last simulated time that it reported.
    """
    progress = Progress(log, polls, advance)
    handle = os.pidfd_open(process.pid)
    try:
        while not select.select([handle], [], [], poll)[0]:
            if progress.poll():
                process.kill()
                return True, progress.latest
    finally:
        os.close(handle)
    return False, progress.latest


def finish(deck, process, ignore=None, poll=POLL_S, polls=STALL_POLLS):
    """Wait for a run and return its log and CPU seconds; raise on any failure that the log shows

    ignore is a pattern of log lines that a caller checks itself (such as the co-simulation's
    time reversals), removed before the failure checks. A run whose simulated time stalls over
    polls polls, poll seconds apart, is stopped and fails.
    """
    deck = Path(deck).resolve()
    log = deck.with_suffix(".log")
    stalled, latest = watch(process, log, poll, polls)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if stalled:
        where = "before its first time point" if latest is None else f"at {latest:.6g} s of simulated time"
        raise SimulationError(f"ngspice stalled on {deck.name} {where}, moving less than {STALL_ADVANCE_S * 1e12:g} ps "
                              f"over {polls} polls {poll:g} s apart, and was stopped after "
                              f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time, see {log}")
    text = log.read_text(errors="replace")
    checked = re.sub(ignore, "", text) if ignore else text
    if process.returncode:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck.name}, see {log}")
    match = FAILURE.search(checked)
    if match:
        raise SimulationError(f"ngspice reported '{match[0].strip()}' on {deck.name}, see {log}")
    return text, usage.ru_utime + usage.ru_stime


def run(deck, ignore=None, poll=POLL_S, polls=STALL_POLLS):
    return finish(deck, start(deck), ignore, poll, polls)
