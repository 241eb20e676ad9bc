import os
import subprocess

import pytest

from dighop import lfsr

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_full_period_with_the_zero_state():
    state, seen_zero = lfsr.SEED, False
    for count in range(1, 1 << 20 + 1):
        state = lfsr.step(state)
        seen_zero |= state == 0
        if state == lfsr.SEED:
            break
    assert count == 1 << 20
    assert seen_zero


def test_zero_state_is_no_lock_up():
    assert lfsr.step(0) == 1
    assert lfsr.step(1 << 19) == 0
    assert len(set(lfsr.run(0, 64))) > 1


def test_known_first_states():
    # Stage 1 takes stage 20 xor stage 17, everything else shifts up by one.
    assert lfsr.step(1 << 16) == (1 << 17) | 1
    assert lfsr.step(1 << 19 | 1 << 16) == 1 << 17
    assert lfsr.step(0b101) == 0b1010


def test_code_stages_and_order():
    stages = (14, 7, 1)
    assert lfsr.code(1 << 13, stages) == 0b100
    assert lfsr.code(1 << 6, stages) == 0b010
    assert lfsr.code(1, stages) == 0b001
    assert lfsr.code(1, stages=(1, 7, 14)) == 0b100

    # the product's stages: bit 2 from stage 2, bit 1 from stage 1, bit 0 from stage 3
    assert lfsr.STAGES == (2, 1, 3)
    assert lfsr.code(0b010) == 0b100
    assert lfsr.code(0b001) == 0b010
    assert lfsr.code(0b100) == 0b001


def test_thermometer():
    assert lfsr.thermometer(7) == 0
    assert lfsr.thermometer(3) == 0b0001111
    assert lfsr.thermometer(0) == 0b1111111
    assert [bin(lfsr.thermometer(c)).count("1") for c in range(8)] == [7, 6, 5, 4, 3, 2, 1, 0]
    with pytest.raises(ValueError):
        lfsr.thermometer(8)


def test_fixed_holds_code_3():
    hopping = lfsr.codes(20)
    held = lfsr.codes(20, fixed=[index >= 10 for index in range(20)])
    assert held[:10] == hopping[:10]
    assert held[10:] == [3] * 10


def test_seed_visits_every_code():
    tally = lfsr.visits(128)
    assert sum(tally) == 128
    assert min(tally) > 0


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        lfsr.codes(4, seed=0)
    with pytest.raises(ValueError):
        lfsr.codes(4, seed=1 << 20)


def bench(steps):
    """Testbench text that applies (en, fixed, force_zero) before each rising edge and prints t after it."""
    lines = []
    for en, fixed, zero in steps:
        lines.append(f"    en = {en}; fixed = {fixed}; #5;")
        if zero:
            lines.append("    dut.state = '0; #5;")
        else:
            lines.append("    #5;")
        lines.append("    clk = 1; #5; $display(\"%b %b\", en, dut.t); clk = 0; #5;")
    body = "\n".join(lines)
    return f"""module bench;
  logic clk = 0, en, fixed = 0;
  wire [6:0] t;
  sequencer dut (.clk(clk), .en(en), .fixed(fixed), .t(t));
  initial begin
    #1 en = 0;
    #4;
    if (t !== 7'b0001111) $display("reset %b", t);
{body}
    $finish;
  end
endmodule
"""


def expected(steps):
    """Thermometer words that the reference gives for the same steps."""
    words, state = [], None
    for en, fixed, zero in steps:
        if not en:
            state = lfsr.SEED
            words.append(lfsr.thermometer(lfsr.FIXED_CODE))
            continue
        if zero:
            state = 0
        state = lfsr.step(state)
        words.append(lfsr.thermometer(lfsr.FIXED_CODE if fixed else lfsr.code(state)))
    return words


def test_rtl_matches_reference(tmp_path):
    steps = [(0, 0, 0)] * 2
    steps += [(1, 0, 0)] * 200
    steps += [(1, 1, 0)] * 20
    steps += [(1, 0, 0)] * 50
    steps += [(0, 0, 0)] * 3
    steps += [(1, 0, 0)] * 60
    steps += [(1, 0, 1)] + [(1, 0, 0)] * 60
    (tmp_path / "bench.sv").write_text(bench(steps))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv",
                    os.path.join(ROOT, "rtl", "sequencer.sv")], cwd=tmp_path, check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    printed = [line.split() for line in result.stdout.splitlines() if line and line[0] in "01r"]
    assert not any(words[0] == "reset" for words in printed)
    words = [int(words[1], 2) for words in printed]
    assert len(words) == len(steps)
    assert words == expected(steps)
    assert len(set(words[-60:])) > 1
