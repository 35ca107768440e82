import json
from collections import Counter

import pytest

from benches.logic import run, synthesis
from benches.logic.plant_loop import sample_law
from types import SimpleNamespace

from benches.logic.test_ensclk import Bench, unpack
from model.logic import (ACQUIRE, FAIL, SOLVE, START, TRACK, Step, divide, encode_gain, gain_from_field, gain_value,
                         nearest_power)
from model.loop import LoopPlant
from model.plant import Tdc


def write_results(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))


def test_tally_counts_failed_and_missing_cases(tmp_path):
    entries = [{"case": name, "passed": True, "detail": "ok"} for name in run.CASES]
    write_results(tmp_path / "all.jsonl", entries)
    assert run.tally(run.read_results(tmp_path / "all.jsonl")) == 0

    # Fail one case, in both orders of the file
    entries[2]["passed"] = False
    write_results(tmp_path / "one.jsonl", entries)
    write_results(tmp_path / "reversed.jsonl", entries[::-1])
    assert run.tally(run.read_results(tmp_path / "one.jsonl")) == 1
    assert run.tally(run.read_results(tmp_path / "reversed.jsonl")) == 1

    # Count a case that left no line as failed
    write_results(tmp_path / "short.jsonl", entries[:4])
    assert run.tally(run.read_results(tmp_path / "short.jsonl")) == 1 + len(run.CASES) - 4
    assert run.tally(run.read_results(tmp_path / "absent.jsonl")) == len(run.CASES)


@pytest.mark.parametrize("line", ['{"case": "cold_start", "passed": true}', "not json",
                                  '{"case": "cold_start", "passed": "yes", "detail": ""}'])
def test_garbled_result_fails(tmp_path, line):
    (tmp_path / "bad.jsonl").write_text(line + "\n")
    with pytest.raises(ValueError):
        run.read_results(tmp_path / "bad.jsonl")


def test_bench_exits_nonzero_without_the_rtl(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() != 0


def test_gain_encoding_known_answers():
    assert gain_value(0x09A2) == (1 << 30) + (1 << 26)
    assert encode_gain((1 << 30) + (1 << 26)) == 0x09A2
    assert encode_gain(1 << 30) == 0x0022
    # 0.375 is 2^-1 - 2^-3
    assert gain_from_field(encode_gain(3 << 29)).value == 0.375
    assert encode_gain(0) == 0 and encode_gain(-5) == 0
    for value in (0.0031, 0.017, 0.19, 0.266, 0.73):
        word = encode_gain(round(value * (1 << 32)))
        assert abs(gain_from_field(word).value / value - 1) < 0.07, value
    assert nearest_power(5) == 2 and nearest_power(7) == 3


def test_divider_saturates_where_the_quotient_would_not_fit():
    assert divide(1 << 40, 9 << 20) == (1 << 20) // 9
    assert divide(1 << 47, 1) == (1 << 24) - 1
    # Cut the operands to the 48-bit ports
    assert divide((1 << 48) + 10, 3) == 3
    assert divide(5, 0) == (1 << 24) - 1


def test_plant_counts_divclk_edges_of_a_known_frequency():
    law = sample_law()
    plant = LoopPlant(law, Tdc(26e-12), temperature=27.0, coarse=20, fine=32, modulus=5)
    frequency = 1 / law.period(20, 32, 27.0)
    total = sum(plant.advance(Step(20, 32, 5, 0, 0, 0, 0, 0))[1] for _ in range(1000))
    expected = 1000 * 10e-9 * frequency / 5
    print(f"plant: {total} divclk edges against {expected:.1f}")
    assert abs(total - expected) <= 1


def test_unpack_reads_each_output_field():
    word = 0x89ABCDEF << 32 | 9 << 22 | 1 << 21 | 0 << 20 | 1 << 19 | 0 << 18 | 10 << 14 | 33 << 7 | 101
    assert unpack(word) == ((101, 33, 10, 0, 1, 0, 1, 9), 0x89ABCDEF)
    assert unpack(1 << 18) == ((0, 0, 0, 1, 0, 0, 0, 0), 0)


def branch(before, state, coarse=20, last_coarse=20, target=7 << 20, **model):
    """Branch that the bench counts for one edge from a stub of its model"""
    fields = dict(target_phi=7 << 20, forced=0, forced_code=0, total=0, pinned=0, saturated_count=0)
    fields.update(model)
    bench = SimpleNamespace(model=SimpleNamespace(**fields), branches=Counter(),
                            last=Step(last_coarse, 32, 7, 0, 0, 1, 0, before))
    Bench.count_branch(bench, (before, target), Step(coarse, 32, 7, 0, 0, 0, 0, state))
    return list(bench.branches)


def test_branches_are_named_from_the_model():
    assert branch(ACQUIRE, SOLVE, forced=1, forced_code=21, total=2) == ["band_step_slip_up"]
    assert branch(ACQUIRE, SOLVE, forced=1, forced_code=19, total=1, pinned=-16) == ["band_step_pinned_down"]
    assert branch(ACQUIRE, SOLVE, forced=1, forced_code=21, total=2, pinned=16) == ["band_step_slip_up"]
    assert branch(TRACK, SOLVE, saturated_count=8) == ["lock_lost_saturation"]
    assert branch(TRACK, SOLVE, saturated_count=7, total=2) == ["lock_lost_divclk_count"]
    assert branch(TRACK, SOLVE, target=5 << 20) == ["channel_change"]
    assert branch(ACQUIRE, START) == ["recalibration"]
    assert branch(SOLVE, FAIL) == ["solve_fails"]
    assert branch(FAIL, SOLVE) == ["fail_recovered"]
    assert branch(TRACK, TRACK, coarse=21) == ["band_switch_up"]
    assert branch(TRACK, TRACK, coarse=19) == ["band_switch_down"]
    assert branch(TRACK, TRACK) == [] and branch(ACQUIRE, ACQUIRE, coarse=21) == []


# Flop count and tracking depth from Yosys

def flop(width, clock):
    return {"type": "$adff", "parameters": {"WIDTH": format(width, "b")}, "connections": {"CLK": [clock]}}


def test_flops_split_by_block_and_clock():
    cells = {
        "gate": {"type": "sky130_fd_sc_hd__dlclkp_1", "connections": {"GCLK": [7], "CLK": [2], "GATE": [3]}},
        "$driver$sequencer.scratch_register.q": flop(120, 7),
        "$driver$sequencer.state_q": flop(4, 2),
        "$driver$sequencer.divider.low": flop(24, 7),
        "$driver$fcw_register.q": flop(24, 7),
        "$driver$coarse": flop(7, 2),
        "logic": {"type": "$and", "parameters": {"WIDTH": "1000"}, "connections": {}},
    }
    netlist = {"modules": {"ensclk_ctrl": {"cells": cells}}}
    assert synthesis.flops_by_block(netlist) == {"sequencer": (4, 120), "sequencer.divider": (0, 24),
                                                 "registers": (0, 24), "ensclk_ctrl": (7, 0)}
    assert synthesis.count_flops(netlist) == (11, 168)


@pytest.mark.parametrize("netlist", [
    {},
    {"modules": {"other": {"cells": {}}}},
    {"modules": {"ensclk_ctrl": {"cells": {}}}},
    {"modules": {"ensclk_ctrl": {"cells": {"$driver$q": {"type": "$adff", "connections": {"CLK": [2]}}}}}},
    {"modules": {"ensclk_ctrl": {"cells": {"$driver$q": {"type": "$adff", "parameters": {"WIDTH": "1x"},
                                                         "connections": {"CLK": [2]}}}}}},
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(synthesis.ReportError):
        synthesis.count_flops(netlist)


def test_missing_or_unreadable_netlist_fails(tmp_path):
    with pytest.raises(synthesis.ReportError):
        synthesis.read_netlist(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text('{"modules": {"ensclk_ctrl": ')
    with pytest.raises(synthesis.ReportError):
        synthesis.read_netlist(tmp_path / "cut.json")


def gate(inputs, output):
    return {"type": "sky130_fd_sc_hd__nand2_1", "port_directions": {"A": "input", "B": "input", "Y": "output"},
            "connections": {"A": [inputs[0]], "B": [inputs[-1]], "Y": [output]}}


def cone(cells):
    ports = {"sequencer.fine_total_q": {"direction": "input", "bits": [2, 3]},
             "sequencer.part_q": {"direction": "input", "bits": [5]},
             "sequencer.part_n": {"direction": "output", "bits": [14]}}
    return {"modules": {"tracking": {"ports": ports, "cells": dict(enumerate(cells))}}}


def test_tracking_depth_counts_cells_from_the_window_total():
    # Three cells from the total, and a longer chain from a side input that must not count
    chain = [gate([2], 10), gate([10, 3], 11), gate([11, 20], 14)]
    side = [gate([5], 30), gate([30], 31), gate([31], 32), gate([32], 33), gate([33], 20)]
    assert synthesis.tracking_depth(cone(chain + side)) == 3
    assert synthesis.tracking_depth(cone((chain + side)[::-1])) == 3

    # Take the longer of two paths in either order
    longer = [gate([3], 40), gate([40], 41), gate([41], 42), gate([42], 43)]
    assert synthesis.tracking_depth(cone(chain + longer)) == 4
    assert synthesis.tracking_depth(cone(longer + chain)) == 4


@pytest.mark.parametrize("netlist", [
    {},
    {"modules": {"tracking": {"ports": {}, "cells": {}}}},
    cone([{"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [10]}}]),
    cone([gate([5], 30)]),
    cone([gate([2, 11], 10), gate([10], 11)]),
])
def test_garbled_tracking_cone_fails(netlist):
    with pytest.raises(synthesis.ReportError):
        synthesis.tracking_depth(netlist)


def test_synthesis_without_sources_fails(tmp_path):
    with pytest.raises(synthesis.ReportError):
        synthesis.figures(tmp_path, sources=[])
