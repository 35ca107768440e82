"""Flop count and tracking depth of ensclk_ctrl in Yosys"""

import json
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_1"
TOP = "ensclk_ctrl"

# Start the tracking cone at the window's running total of the fine code, and stop it at every flop and gate input
TRACKING_SOURCES = ("sequencer.fine_total_q",)
STOP_PORTS = "D,EN,ARST,CLK,GATE,SRST"
CONE = "tracking"


class ReportError(RuntimeError):
    pass


def kit_module(name):
    """Interface of one kit cell from the kit's blackbox Verilog"""
    path = KIT / "verilog" / "sky130_fd_sc_hd__blackbox.v"
    found = re.search(rf"^module {name} \(.*?^endmodule", path.read_text(), re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError(f"the kit has no {name}")
    return found.group(0)


def script(folder, sources):
    """Yosys commands: a coarse netlist for the flops, then the tracking cone mapped to kit cells"""
    sources = " ".join(map(str, sources))
    starts = " ".join(f"w:{name}" for name in TRACKING_SOURCES) + " %u" * (len(TRACKING_SOURCES) - 1)
    return "\n".join([
        f"read_verilog -lib {folder}/dlclkp.v",
        f"read_slang -D SYNTHESIS {sources}",
        f"hierarchy -top {TOP}",
        "proc",
        "flatten",
        "opt -nodffe -nosdff",
        "wreduce",
        "opt_clean",
        "select -assert-none t:$_DLATCH* t:$dlatch* t:$_SR_* t:$sr",
        f"write_json {folder}/ctrl.json",
        f"read_liberty -lib -ignore_redef {LIBERTY}",
        f"select -set cone {starts} %co*:-[{STOP_PORTS}] c:* %i",
        f"submod -name {CONE} @cone",
        f"cd {CONE}",
        "techmap",
        "opt -fast",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        f"write_json {folder}/cone.json",
    ]) + "\n"


def synthesise(folder, sources=None):
    """Run Yosys in folder, and return the coarse netlist and the mapped tracking cone"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else sources
    if not sources:
        raise ReportError("no RTL to synthesise")
    for name in ("ctrl.json", "cone.json"):
        (folder / name).unlink(missing_ok=True)
    (folder / "dlclkp.v").write_text(kit_module(CLOCK_GATE))
    (folder / "ctrl.ys").write_text(script(folder, sources))

    # Set a short TMPDIR and a terminal, without which ABC can hang
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    print("synthesising ensclk_ctrl with yosys", flush=True)
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), str(folder / "ctrl.ys")],
                            capture_output=True, text=True, env=environment, timeout=600)
    if result.returncode:
        raise ReportError(f"yosys failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    return folder / "ctrl.json", folder / "cone.json"


def block_of(name):
    """Instance that holds a flop, from the net that Yosys names its driver after"""
    path = name.removeprefix("$driver$").split(".")
    if len(path) == 1 or name == path[0]:
        return TOP
    if path[0].endswith("_register"):
        return "registers"
    return "sequencer.divider" if path[:2] == ["sequencer", "divider"] else path[0]


def flops_by_block(netlist):
    """Flop bits of each block, clocked free and behind the kit clock gates, from a Yosys JSON netlist"""
    found = {}
    try:
        cells = netlist["modules"][TOP]["cells"]
        gated_clocks = {bit for cell in cells.values() if cell["type"].startswith("sky130_fd_sc_hd__dlclkp")
                        for bit in cell["connections"]["GCLK"]}
        for name, cell in cells.items():
            if "dff" not in cell["type"].lower():
                continue
            width = int(cell["parameters"]["WIDTH"], 2)
            free_running, gated = found.get(block_of(name), (0, 0))
            if cell["connections"]["CLK"][0] in gated_clocks:
                gated += width
            else:
                free_running += width
            found[block_of(name)] = (free_running, gated)
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"unreadable netlist: {error!r}") from None
    if not found:
        raise ReportError("the netlist holds no flops")
    return found


def count_flops(netlist):
    """Flop bits clocked free and behind the kit clock gates"""
    blocks = flops_by_block(netlist).values()
    return sum(free_running for free_running, _ in blocks), sum(gated for _, gated in blocks)


def read_netlist(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"no netlist: {error}") from None


def tracking_depth(netlist):
    """Kit cells on the longest path from a tracking source to a flop or gate input, from the mapped cone"""
    try:
        module = netlist["modules"][CONE]
        ports = module["ports"]
        missing = [name for name in TRACKING_SOURCES if ports.get(name, {}).get("direction") != "input"]
        if missing:
            raise ReportError(f"the tracking cone has no input {', '.join(missing)}")
        depth = {bit: 0 for name in TRACKING_SOURCES for bit in ports[name]["bits"]}

        # Walk the cells in order, each taking one more than its deepest input reached from a source
        waiting = []
        for cell in module["cells"].values():
            directions = cell["port_directions"]
            inputs = [bit for port, bits in cell["connections"].items() if directions[port] == "input" for bit in bits]
            outputs = [bit for port, bits in cell["connections"].items() if directions[port] == "output"
                       for bit in bits]
            waiting.append((inputs, outputs))
        drivers = {bit for _, outputs in waiting for bit in outputs}
    except (KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"unreadable tracking cone: {error!r}") from None
    while waiting:
        ready = [all(bit in depth or bit not in drivers for bit in inputs) for inputs, _ in waiting]
        if not any(ready):
            raise ReportError("the tracking cone has a combinational loop")
        for (inputs, outputs), now in zip(waiting, ready):
            reached = [depth[bit] for bit in inputs if bit in depth] if now else []
            for bit in outputs if now else ():
                if reached:
                    depth[bit] = max(reached) + 1
                drivers.discard(bit)
        waiting = [cell for cell, now in zip(waiting, ready) if not now]
    longest = max(depth.values())
    if longest == 0:
        raise ReportError("no cell of the tracking cone is reached from its sources")
    return longest


def figures(folder, sources=None):
    """Flop counts and the tracking depth, after printing the flops of each block"""
    netlist, cone = synthesise(folder, sources)
    blocks = flops_by_block(read_netlist(netlist))
    for block, (free_running, gated) in sorted(blocks.items()):
        print(f"flops of {block}: {free_running} free-running, {gated} gated")
    return {"flops_free_running": sum(free_running for free_running, _ in blocks.values()),
            "flops_gated": sum(gated for _, gated in blocks.values()),
            "tracking_path_gates": tracking_depth(read_netlist(cone))}
