import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from model.lane_model import Vote

# SETTINGS OF THE FOUR VOTES: (code, block, longest, step, halve)
ACQUIRE = (64, 16, 64, 8, True)
TAIL = (32, 16, 512, 1, False)


def vote_stream(seed, count=12000, full=False):
    """Votes of +1, -1 and 0 whose bias changes sign from segment to segment, so that codes reverse, steps halve
    and blocks double. Each item is one word's votes (up to four, or always four when full)."""
    rng = np.random.default_rng(seed)
    words, bias, left = [], 0.0, 0
    while sum(len(word) for word in words) < count:
        if left == 0:
            bias, left = rng.choice([-0.6, -0.25, -0.08, 0.0, 0.08, 0.25, 0.6]), int(rng.integers(40, 600))
        word = []
        for _ in range(4 if full else int(rng.integers(0, 5))):
            roll = rng.random()
            word.append(0 if roll < 0.05 else (1 if rng.random() < 0.5 + bias / 2 else -1))
        words.append(word)
        left -= 1
    return words


async def run(dut, settings, seed, zero_votes, full=False):
    code, block, longest, step, halve = settings
    cocotb.start_soon(Clock(dut.clk, 5, "ns").start())
    dut.rst_n.value = 0
    dut.load.value = dut.freeze.value = 0
    dut.valid.value = dut.up.value = dut.zero.value = 0
    dut.load_code.value, dut.load_size.value, dut.load_longest.value = code, int(np.log2(block)), int(np.log2(longest))
    dut.load_step.value, dut.load_halve.value = step, int(halve)
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0

    model = Vote(code, 127, block=block, longest=longest, step=step, halve=halve)
    expected, found = [code], [code]
    for word in vote_stream(seed, full=full):
        if not zero_votes:
            word = [vote if vote else 1 for vote in word]
        for vote in word:
            if model.add(vote):
                expected.append(model.code)
        valid = up = zero = 0
        for place, vote in enumerate(word):
            valid |= 1 << place
            up |= (vote > 0) << place
            zero |= (vote == 0) << place
        dut.valid.value, dut.up.value, dut.zero.value = valid, up, zero
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        if int(dut.code.value) != found[-1]:
            found.append(int(dut.code.value))
    dut.valid.value = 0
    for _ in range(6):
        await FallingEdge(dut.clk)
        if int(dut.code.value) != found[-1]:
            found.append(int(dut.code.value))

    assert found == expected, f"codes {found[:40]} against the model's {expected[:40]}"
    state = (int(dut.step.value), 2 ** int(dut.size.value), min(int(dut.reversals.value), 3))
    assert state == (model.step, model.block, min(model.reversals_longest, 3)), \
        f"step, block, reversals {state} against the model's {(model.step, model.block, model.reversals_longest)}"
    assert len(expected) > 20, "too few moves to test the rules"


@cocotb.test()
async def vote_acquisition_rules(dut):
    """Halving steps from 8 and blocks of 16 doubling to 64: the same moves as the model's Vote."""
    await run(dut, ACQUIRE, 3, zero_votes=False)


@cocotb.test()
async def vote_tail_rules(dut):
    """Steps of one and blocks of 16 doubling to 512, with votes of zero as the pole gets them."""
    await run(dut, TAIL, 5, zero_votes=True)


@cocotb.test()
async def vote_full_words(dut):
    """Four votes in every word, so that a block can end in the fourth word after the last one: the decision must
    have set the block size by then."""
    await run(dut, ACQUIRE, 7, zero_votes=False, full=True)
