import json

import pytest

from benches.logic import run
from benches.logic.plant_loop import sample_law
from model.logic import Step, divide, encode_gain, gain_from_field, gain_value, nearest_power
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
