import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from model.lane_model import Vote

# SETTINGS: (code, block, longest, step, halve, grow)
ACQUIRE = (64, 16, 64, 8, True, False)
TAIL = (32, 16, 512, 1, False, False)
TAIL_GROW = (32, 16, 512, 1, False, True)
AMPLITUDE = (32, 16, 512, 4, True, False)
REFINE = (40, 64, 64, 1, False, False)
SETTLE_CYCLES = 6           # from a word's votes to its last register step


def vote_stream(seed, count=12000, full=False, biases=(-0.6, -0.25, -0.08, 0.0, 0.08, 0.25, 0.6)):
    """Votes of +1, -1 and 0 whose bias changes sign from segment to segment, so that codes reverse, steps halve
    and blocks double. Each item is one word's votes (up to four, or always four when full)."""
    rng = np.random.default_rng(seed)
    words, bias, left, votes = [], 0.0, 0, 0
    while votes < count:
        if left == 0:
            bias, left = rng.choice(biases), int(rng.integers(40, 600))
        word = []
        for _ in range(4 if full else int(rng.integers(0, 5))):
            roll = rng.random()
            word.append(0 if roll < 0.05 else (1 if rng.random() < 0.5 + bias / 2 else -1))
        words.append(word)
        votes += len(word)
        left -= 1
    return words


class VotePorts:
    """The vote engine's ports as tb_byte brings them out, each name with vote_ in front."""

    def __init__(self, dut):
        self.dut = dut

    def __getattr__(self, name):
        return getattr(self.dut, f"vote_{name}")


def model_state(model):
    """The engine's outputs that the model's Vote holds, with the engine's saturation at 3."""
    return {"code": model.code, "step": model.step, "block": model.block, "still": min(model.still, 3),
            "reversals": min(model.reversals_longest, 3), "still_longest": min(model.still_longest, 3)}


def engine_state(dut):
    return {"code": int(dut.code.value), "step": int(dut.step.value), "block": 2 ** int(dut.size.value),
            "still": int(dut.still.value), "reversals": int(dut.reversals.value),
            "still_longest": int(dut.still_longest.value)}


async def run(dut, settings, seed, zero_votes, full=False, gap=False, **stream):
    """Feeds the same votes to dq_vote and to the model's Vote and compares every move. With gap, each word is
    followed by idle cycles and the whole state is compared after every word."""
    code, block, longest, step, halve, grow = settings
    dut.strobe_on.value = 0                 # the byte's read clock rests
    dut = VotePorts(dut)
    cocotb.start_soon(Clock(dut.clk, 5, "ns").start())
    dut.rst_n.value = 0
    dut.load.value = dut.freeze.value = 0
    dut.valid.value = dut.up.value = dut.zero.value = 0
    dut.load_code.value, dut.load_size.value, dut.load_longest.value = code, int(np.log2(block)), int(np.log2(longest))
    dut.load_step.value, dut.load_halve.value, dut.load_grow.value = step, int(halve), int(grow)
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0

    model = Vote(code, 127, block=block, longest=longest, step=step, halve=halve, grow=grow)
    expected, found = [code], [code]
    grown, deepest = 0, 0
    for index, word in enumerate(vote_stream(seed, full=full, **stream)):
        if not zero_votes:
            word = [vote if vote else 1 for vote in word]
        for vote in word:
            size, still = model.block, model.still
            if model.add(vote):
                expected.append(model.code)
            grown += model.block > size and model.still > still
            deepest = max(deepest, model.still_longest)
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
        if gap:
            dut.valid.value = 0
            for _ in range(SETTLE_CYCLES):
                await FallingEdge(dut.clk)
                if int(dut.code.value) != found[-1]:
                    found.append(int(dut.code.value))
            state = engine_state(dut)
            assert state == model_state(model), f"after word {index}: {state} against the model's {model_state(model)}"
    dut.valid.value = 0
    for _ in range(SETTLE_CYCLES):
        await FallingEdge(dut.clk)
        if int(dut.code.value) != found[-1]:
            found.append(int(dut.code.value))

    assert found == expected, f"codes {found[:40]} against the model's {expected[:40]}"
    state = engine_state(dut)
    assert state == model_state(model), f"final state {state} against the model's {model_state(model)}"
    assert len(expected) > 20, "too few moves to test the rules"
    return grown, deepest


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


@cocotb.test()
async def vote_amplitude_rules(dut):
    """The tail amplitude's rules: steps from 4 that halve on a reversal or on a block inside the dead zone, then
    blocks of 16 doubling to 512 on reversals only. Weak biases among the strong ones put blocks inside the zone
    while the step is above one (two such halvings in this stream)."""
    await run(dut, AMPLITUDE, 11, zero_votes=False, biases=(-0.6, -0.04, 0.0, 0.04, 0.6, -0.25, 0.25))


@cocotb.test()
async def vote_tail_grow(dut):
    """The pole's rules: blocks that also double on a block inside the dead zone, and the count of
    such blocks in a row at 512 that freezes the pole. Weak biases keep many blocks inside the zone."""
    grown, deepest = await run(dut, TAIL_GROW, 9, zero_votes=True, count=40000,
                               biases=(-0.3, -0.12, -0.04, 0.0, 0.0, 0.04, 0.12, 0.3))
    assert grown >= 5 and deepest >= 2, f"{grown} blocks grew inside the dead zone, at most {deepest} in a row at 512"


@cocotb.test()
async def vote_refine_rules(dut):
    """The refinement's rules: steps of one in blocks of 64 from the start, with four votes in every word."""
    await run(dut, REFINE, 13, zero_votes=False, full=True)


@cocotb.test()
async def vote_state_by_word(dut):
    """The grown tail rules with idle cycles after each word: step, block, still count, reversals and still blocks
    at 512 equal to the model's after every word."""
    await run(dut, TAIL_GROW, 17, zero_votes=True, count=24000, gap=True,
              biases=(-0.5, -0.2, -0.04, 0.0, 0.0, 0.04, 0.2, 0.5))
