import json
import os
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, Edge, FallingEdge, First, ReadOnly, Timer

from model.plant import BytePlant, LANES

ROOT = Path(__file__).resolve().parents[2]
MODEL_CASE = Path(os.environ.get("LOGIC_MODEL", ROOT / "tests/cases/logic_model_tt.json"))

# REGISTERS
CTRL, STATUS, TIMEOUT, CONFIG, ZQ, STROBE, VREF_LO, VREF_HI, START, MARKER = range(0, 0x28, 4)
LANE_BASE = 0x40
PCLK_NS = 10                    # tb_byte's pclk period

PHASES = {1: "zq", 2: "read", 3: "offset", 4: "codes", 5: "align", 6: "adapt", 7: "prbs", 8: "done", 9: "stop"}
ENABLE = {"zq": 1, "read": 2, "offset": 4, "codes": 8, "align": 16, "adapt": 32, "prbs": 64}
FLAGS = ("zq_timeout", "read_timeout", "no_strobe", "dq_toggling", "offset_timeout", "codes_timeout",
         "align_timeout", "adapt_timeout", "prbs_timeout")
# The pattern that the host's DRAM sends in each phase that waits for it.
PATTERNS = {"read": "ones", "align": "marker", "adapt": "prbs15", "prbs": "prbs7"}

# CODES BUS FIELDS FROM BIT 0, AS tb_byte GATHERS THEM
FIELDS = (("cal", 1, 1), ("term_en_b", 1, 1), ("cal_force", 4, 1), ("coarse", 4, 1), ("fine_even", 5, 1),
          ("fine_odd", 5, 1), ("vref", 6, 8), ("trim", 6, 40), ("h1", 6, 8), ("err_code", 7, 8), ("amp", 6, 8),
          ("pole", 4, 8))


def load_case(path=MODEL_CASE):
    return json.loads(Path(path).read_text())


def unpack(value):
    codes, place = {}, 0
    for name, width, count in FIELDS:
        items = [(value >> (place + width * index)) & ((1 << width) - 1) for index in range(count)]
        place += width * count
        codes[name] = items[0] if count == 1 else items
    codes["trim"] = [codes["trim"][5 * lane:5 * lane + 5] for lane in range(LANES)]
    return codes


class Host:
    """APB master and controller. The DRAM's pattern follows the phase that the sequencer waits in."""

    def __init__(self, dut, plant, patterns=None, strobe=None, vref=None):
        self.dut = dut
        self.plant = plant
        self.patterns = dict(PATTERNS, **(patterns or {}))
        self.strobe = strobe or (0, 0, 0)
        self.vref = vref if vref is not None else [32] * LANES
        self.served = set()
        self.enable = 0x7F
        self.log = []
        self.steps = []                 # (ns, phase, lane) at each change seen

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.pwrite.value, dut.penable.value = 1, 1, 0
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.pwrite.value, dut.penable.value, dut.paddr.value = 1, 0, 0, address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value = int(dut.prdata.value)
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value = 0, 0
        return value

    async def status(self):
        value = await self.read(STATUS)
        return {"phase": PHASES.get(value & 15, "idle"), "waiting": bool(value >> 4 & 1), "busy": bool(value >> 5 & 1),
                "done": bool(value >> 6 & 1), "stopped": bool(value >> 7 & 1), "lane": value >> 8 & 7,
                "flags": [name for bit, name in enumerate(FLAGS) if value >> (16 + bit) & 1]}

    async def serve(self, phase):
        """Do what the waiting phase asks, then confirm it with the ready bit."""
        if phase == "codes":
            coarse, fine_even, fine_odd = self.strobe
            await self.write(STROBE, coarse | fine_even << 8 | fine_odd << 16)
            await self.write(VREF_LO, sum(self.vref[lane] << 8 * lane for lane in range(4)))
            await self.write(VREF_HI, sum(self.vref[4 + lane] << 8 * lane for lane in range(4)))
        elif phase in self.patterns:
            self.plant.pattern = self.patterns[phase]
        self.log.append(phase)
        await self.write(CTRL, 2 | self.enable << 8)

    async def run(self, enable=0x7F, polls=20000, every=64):
        """Start the sequence and serve it until it ends; returns the last status."""
        self.enable = enable
        await self.write(CTRL, 1 | enable << 8)
        for _ in range(polls):
            # Every poll starts on a falling pclk edge, so this lands where every rising edges would have, with
            # one wake-up in place of one a cycle.
            await Timer(PCLK_NS * every - 3, "ns")
            state = await self.status()
            step = (state["phase"], state["lane"])
            if not self.steps or self.steps[-1][1:] != step:
                self.steps.append((get_sim_time("ns"), *step))
            if state["done"] or state["stopped"]:
                return state
            if state["waiting"] and state["phase"] not in self.served:
                self.served.add(state["phase"])
                await self.serve(state["phase"])
        state = await self.status()
        state["unfinished"] = True
        return state

    async def lanes(self):
        """Codes and link state of every lane from the lane registers."""
        found = []
        for lane in range(LANES):
            base = LANE_BASE + 16 * lane
            trim, dfe, link, prbs = [await self.read(base + 4 * k) for k in range(4)]
            found.append({
                "trim": [trim & 63, trim >> 8 & 63, trim >> 16 & 63, trim >> 24 & 63, link & 63],
                "h1": dfe & 63, "dlev": dfe >> 8 & 127, "amp": dfe >> 16 & 63, "pole": dfe >> 24 & 15,
                "err_code": link >> 8 & 127, "slip": link >> 16 & 15, "order": link >> 20 & 1,
                "aligned": link >> 21 & 1, "prbs_errors": prbs & 0xFFFF,
            })
        zq = await self.read(ZQ)
        return {"lanes": found, "termination": zq & 63, "zq_restarts": zq >> 16 & 255}


async def reset(dut, strobe=True):
    dut.strobe_on.value = 1 if strobe else 0
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    dut.paddr.value, dut.pwdata.value = 0, 0
    dut.rd_even.value, dut.rd_odd.value, dut.rd_err.value, dut.zq_cmp.value = 0, 0, 0, 0
    dut.presetn.value = 1
    await Timer(1, "ns")
    dut.presetn.value = 0
    await ClockCycles(dut.pclk, 4)
    dut.presetn.value = 1

    # Hand over 1 ns before the fourth pclk edge. clk_rd falls with that edge, and Icarus lets a coroutine woken
    # by the edge still see it while Verilator does not, so the plants would start a read-clock cycle apart.
    await ClockCycles(dut.pclk, 3)
    await Timer(9, "ns")


async def drive_slices(dut, plant):
    """Steps the plant once a read-clock cycle. The words change on the falling edge and are taken on the
    rising one."""
    clock, bus, even_port, odd_port, err_port = dut.clk_rd, dut.codes, dut.rd_even, dut.rd_odd, dut.rd_err
    places = [4 * lane for lane in range(LANES)]
    last, codes = None, None
    while True:
        await FallingEdge(clock)
        value = int(bus.value)
        if value != last:
            last, codes = value, unpack(value)
        even, odd, err = plant.step(codes)
        even_port.value = sum(word << place for word, place in zip(even, places))
        odd_port.value = sum(word << place for word, place in zip(odd, places))
        err_port.value = sum(word << place for word, place in zip(err, places))


async def drive_zq(dut, plant):
    """The clocked comparator answers two pclk cycles after the replica's code or enable changes. With the replica
    off the resistor pulls the pin low, so cmp is 0."""
    def answer():
        return 0 if int(dut.zq_en_b.value) else plant.zq_cmp(int(dut.zq_code.value))

    dut.zq_cmp.value = answer()
    while True:
        await First(Edge(dut.zq_code), Edge(dut.zq_en_b))
        await ClockCycles(dut.pclk, 2)
        dut.zq_cmp.value = answer()


def make_plant(case, positions, offsets=None, **options):
    return BytePlant(case, positions, offsets, **options)
