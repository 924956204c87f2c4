import csv
import importlib
import json
import os
import re

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, Lock, RisingEdge, Timer
from cocotb.utils import get_sim_time

CTRL = 0x00
STATUS = 0x04
BOOST = 0x08
BOOST_RESET = 3
TRIM = (0x0C, 0x10, 0x14, 0x18, 0x1C)
H1 = 0x20
SCAN = 0x24
SCAN_EDGES = 0x28
PRBS_ERRORS = 0x2C
PRBS_BITS = 0x30
UNMAPPED = 0x34

CAL_START = 1 << 0
ADAPT_EN = 1 << 1
SCAN_START = 1 << 2
PRBS_CLEAR = 1 << 3
WRITE_REFUSED = 1 << 16

SLICERS = ("ep", "em", "op", "om", "mon")
PATTERNS = ((1, 1), (1, 0), (0, 1), (0, 0))
STEP_MV = 2.0
WORD_PERIOD_PS = 3200
LAUNCH_PS = 150
CAL_TIMEOUT_CYCLES = 65536
TRACE_CYCLES = 4
TRACE_FLAGS = ("cal_busy", "adapt_en", "adapt_locked", "scan_busy", "prbs_lock")
TRACE_COLUMNS = ("time_us", "phase", *("code_" + name for name in SLICERS), "h1", *TRACE_FLAGS)
EDGE_NAMES = ("ones_after_one", "ones_after_zero", "zeros_after_one", "zeros_after_zero")
CALIBRATION_OFFSETS_MV = dict(ep=5.0, em=-7.0, op=9.0, om=-3.0, mon=11.0)
SCAN_H1 = 8
ONLY_ONES_AFTER_ZERO = 0b1101


def make_lane(seed=1):
    """The lane model under the logic: the test double unless LOGIC_LANE_MODULE names another."""
    module = importlib.import_module(os.environ.get("LOGIC_LANE_MODULE", "tb.fake_lane"))
    parameters = None
    path = os.environ.get("LOGIC_LANE_PARAMETERS")
    if path:
        with open(path) as handle:
            parameters = json.load(handle)
    return module.LaneModel(parameters, seed=seed)


def to_code(value):
    if not -63 <= value <= 63:
        raise ValueError(f"{value} is outside the code range")
    return (0x40 | -value) if value < 0 else value


def from_code(code):
    magnitude = code & 0x3F
    return -magnitude if code & 0x40 else magnitude


def status_fields(value):
    return {
        "alive": value & 1,
        "cal_busy": (value >> 1) & 1,
        "cal_done": (value >> 2) & 1,
        "cal_timeout": (value >> 3) & 1,
        "cal_fail": (value >> 4) & 0x1F,
        "adapt_locked": (value >> 9) & 1,
        "scan_done": (value >> 10) & 1,
        "scan_edge_missing": (value >> 11) & 0xF,
        "prbs_lock": (value >> 15) & 1,
        "write_refused": (value >> 16) & 1,
        "scan_busy": (value >> 17) & 1,
    }


def scan_setting(low, high, samples):
    return (samples << 16) | (to_code(high) << 8) | to_code(low)


class Bench:
    def __init__(self, dut, seed=1, offsets=None):
        self.dut = dut
        self.lane = make_lane(seed)
        if offsets:
            self.lane.offsets_mv.update(offsets)
        self.step_mv = getattr(self.lane, "step_mv", STEP_MV)
        self.period_ps = WORD_PERIOD_PS
        self.running = False
        self.quiet = False
        self.zeros = False
        self.flips = {}
        self.groups = 0
        self.lock_falls = 0
        self.phase = "start"
        self.bus = Lock()

    # clocks, reset and the lane
    async def start(self, word_clock=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.clk_word.value = 0
        dut.line.value = 0
        dut.mon.value = 0
        Clock(dut.pclk, 10, unit="ns").start()
        cocotb.start_soon(self._word_clock())
        await Timer(100, unit="ns")
        dut.rst_n.value = 1
        cocotb.start_soon(self._watch_lock())
        self.running = word_clock
        await self.pclk_cycles(4)

    async def start_running(self, trims=None, h1=None):
        await self.start()
        if trims is not None:
            await self.write_trims(trims)
        if h1 is not None:
            await self.write(H1, to_code(h1))
        return await self.wait_status("alive", 1, polls=200, gap=32)

    async def start_locked(self):
        await self.start()
        return await self.wait_lock()

    async def _word_clock(self):
        dut = self.dut
        while True:
            if not self.running:
                await Timer(self.period_ps // 2, unit="ps")
                continue
            codes = self.codes()
            if self.zeros:
                lines, mon = [0] * 32, 0
            else:
                lines, mon = self.lane.group(codes, quiet=self.quiet)
            for index in self.flips.pop(self.groups, ()):
                lines[index] ^= 1
            self.groups += 1
            dut.clk_word.value = 1
            await Timer(LAUNCH_PS, unit="ps")
            dut.line.value = sum(bit << index for index, bit in enumerate(lines))
            dut.mon.value = mon
            await Timer(self.period_ps // 2 - LAUNCH_PS, unit="ps")
            dut.clk_word.value = 0
            await Timer(self.period_ps - self.period_ps // 2, unit="ps")

    async def _watch_lock(self):
        lock = self.dut.engine.prbs.lock
        while True:
            await FallingEdge(lock)
            self.lock_falls += 1

    def codes(self):
        values = {}
        for name in SLICERS:
            signal = getattr(self.dut, "code_" + name).value
            if not signal.is_resolvable:
                raise AssertionError(f"code_{name} is {signal}")
            values[name] = from_code(signal.to_unsigned())
        return values

    async def word_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_word)

    async def pclk_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.pclk)

    def flip(self, after_groups, indices):
        self.flips.setdefault(self.groups + after_groups, []).extend(indices)

    # apb
    async def transfer(self, address, data=None):
        """One APB transfer, a write when data is given, returning prdata and pslverr as the access phase shows them."""
        dut = self.dut
        async with self.bus:
            await RisingEdge(dut.pclk)
            dut.psel.value = 1
            dut.penable.value = 0
            dut.pwrite.value = int(data is not None)
            dut.paddr.value = address
            if data is not None:
                dut.pwdata.value = data
            await RisingEdge(dut.pclk)
            dut.penable.value = 1
            await RisingEdge(dut.pclk)
            value = dut.prdata.value
            error = dut.pslverr.value
            dut.psel.value = 0
            dut.penable.value = 0
            dut.pwrite.value = 0
        return value, error

    async def transfer_write(self, address, data):
        """One APB write, returning pslverr."""
        _, error = await self.transfer(address, data)
        if not error.is_resolvable:
            raise AssertionError(f"write of {data:#x} to {address:#04x} gave pslverr {error}")
        return int(error)

    async def write(self, address, data):
        if await self.transfer_write(address, data):
            raise AssertionError(f"write of {data:#x} to {address:#04x} gave pslverr")

    async def refuse(self, address, data):
        """A write that must be refused: pslverr, then write_refused set until a one is written to it."""
        if not await self.transfer_write(address, data):
            raise AssertionError(f"write of {data:#x} to {address:#04x} taken without pslverr")
        if not (await self.status())["write_refused"]:
            raise AssertionError(f"write_refused clear after the refused write to {address:#04x}")
        await self.write(STATUS, WRITE_REFUSED)
        if (await self.status())["write_refused"]:
            raise AssertionError("write_refused still set after a one was written to it")

    async def read(self, address):
        value, error = await self.transfer(address)
        if not value.is_resolvable or not error.is_resolvable:
            raise AssertionError(f"read of {address:#04x} gave {value}, pslverr {error}")
        if int(error):
            raise AssertionError(f"read of {address:#04x} gave pslverr")
        return value.to_unsigned()

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def wait_status(self, field, value, polls, gap=16):
        for _ in range(polls):
            fields = await self.status()
            if fields[field] == value:
                return fields
            await self.pclk_cycles(gap)
        raise AssertionError(f"{field} did not reach {value} in {polls} polls")

    async def poll_timeout(self, polls, waited=0):
        """STATUS read every 64 pclk cycles until cal_timeout, with the pclk cycles counted from waited."""
        for _ in range(polls):
            fields = await self.status()
            waited += 3
            if fields["cal_timeout"]:
                break
            await self.pclk_cycles(61)
            waited += 61
        return fields, waited

    # calibration
    async def start_calibration(self):
        self.quiet = True
        await self.write(CTRL, CAL_START)

    async def end_calibration(self):
        fields = await self.wait_status("cal_busy", 0, polls=200, gap=32)
        self.quiet = False
        return fields

    async def calibrate(self):
        await self.start_calibration()
        return await self.end_calibration()

    async def hold_calibration(self):
        """A calibration that only the pclk time-out can end, with clk_word running free and without data.

        The search is held in its settling wait by a forced counter, and the free clock keeps the long wait
        short. The caller cancels the clock and releases the counter."""
        settle = self.dut.engine.calibration.settle_count
        settle.value = Force(0)
        await self.start_calibration()
        await self.word_cycles(20)
        self.running = False
        await Timer(WORD_PERIOD_PS, unit="ps")
        free_clock = Clock(self.dut.clk_word, WORD_PERIOD_PS, unit="ps").start(start_high=False)
        return settle, free_clock

    async def wait_timeout(self):
        """cal_timeout with clk_word stopped, polled a little past the 65536 pclk cycles of the time-out."""
        fields, waited = await self.poll_timeout(CAL_TIMEOUT_CYCLES // 64 + 8)
        assert fields["cal_timeout"] == 1, f"no cal_timeout within {waited} pclk cycles"
        return fields, waited

    def check_residuals(self, trims):
        offsets = self.lane.offsets_mv
        residuals = [trim * self.step_mv + offsets[name] for trim, name in zip(trims, SLICERS)]
        self.dut._log.info("trims %s, residual offsets %s mV", trims, residuals)
        assert all(abs(value) <= self.step_mv for value in residuals), f"residual offsets {residuals} mV"

    # codes
    async def write_trims(self, values):
        for address, value in zip(TRIM, values):
            await self.write(address, to_code(value))

    async def read_trims(self):
        return [from_code(await self.read(address)) for address in TRIM]

    async def check_trims(self, trims, when="read back"):
        readback = await self.read_trims()
        assert readback == trims, f"TRIM reads {readback} {when}, written {trims}"

    def expected_codes(self, trims, h1):
        def clamp(value):
            return max(-63, min(63, value))

        return {
            "ep": clamp(trims[0] + h1),
            "em": clamp(trims[1] - h1),
            "op": clamp(trims[2] + h1),
            "om": clamp(trims[3] - h1),
            "mon": trims[4],
        }

    def check_codes(self, trims, h1, when, adapting=False):
        """The five codes from the trims and h1, leaving out code_mon while adaptation moves it."""
        codes = self.codes()
        expected = self.expected_codes(trims, h1)
        if adapting:
            expected["mon"] = codes["mon"]
        assert codes == expected, f"codes {codes} {when}, expected {expected}"

    # prbs
    async def wait_lock(self, polls=100):
        return await self.wait_status("prbs_lock", 1, polls=polls, gap=16)

    async def clear_prbs(self, words=40):
        await self.write(CTRL, PRBS_CLEAR)
        await self.word_cycles(words)

    async def prbs_counts(self):
        return await self.read(PRBS_ERRORS), await self.read(PRBS_BITS)

    # margin scan
    async def set_up_scan(self, setting):
        await self.write(H1, to_code(SCAN_H1))
        await self.write(SCAN, setting)

    async def start_scan(self):
        await self.wait_lock()
        await self.write(CTRL, SCAN_START)

    async def read_edges(self):
        return split_edges(await self.read(SCAN_EDGES))

    async def finish_scan(self, expected_missing, trim_mon, polls=200, gap=128):
        fields = await self.wait_status("scan_done", 1, polls=polls, gap=gap)
        await self.check_edges(await self.read_edges(), fields["scan_edge_missing"], expected_missing, trim_mon)
        return fields

    def monitor_threshold_mv(self, trim, level):
        code = max(-63, min(63, trim + level))
        return code * self.step_mv + self.lane.offsets_mv["mon"]

    async def check_edges(self, edges, missing, expected_missing, trim_mon):
        levels = self.lane.conditioned_levels()
        problems = []
        for index, pattern in enumerate(PATTERNS):
            absent = (missing >> index) & 1
            if absent != (expected_missing >> index) & 1:
                problems.append(f"pattern {pattern} missing bit {absent} (edge code {from_code(edges[index])})")
                continue
            if absent:
                continue
            threshold = self.monitor_threshold_mv(trim_mon, from_code(edges[index]))
            error = threshold - levels[pattern]
            self.dut._log.info(
                "edge %s code %d threshold %.2f mV, conditioned level %.2f mV",
                pattern, from_code(edges[index]), threshold, levels[pattern],
            )
            if abs(error) > self.step_mv:
                problems.append(f"pattern {pattern} edge {threshold:.2f} mV against {levels[pattern]:.2f} mV")
        assert not problems, "; ".join(problems)


class TraceWriter:
    """CSV rows of the codes, h1 in steps and the engine's flags, at strictly rising times."""

    def __init__(self, handle):
        self.writer = csv.writer(handle, lineterminator="\n")
        self.writer.writerow(TRACE_COLUMNS)
        self.last_us = None

    def row(self, time_us, phase, codes, h1, flags):
        if self.last_us is not None and not time_us > self.last_us:
            raise ValueError(f"trace time {time_us} us after {self.last_us} us")
        self.last_us = time_us
        values = [f"{time_us:.4f}", phase, *(int(codes[name]) for name in SLICERS), int(h1)]
        self.writer.writerow(values + [int(flags[name]) for name in TRACE_FLAGS])


async def write_trace(bench, writer):
    engine = bench.dut.engine
    while True:
        await bench.word_cycles(TRACE_CYCLES)
        h1 = engine.h1.value
        flags = {name: getattr(engine, name).value for name in TRACE_FLAGS}
        if not h1.is_resolvable or not all(value.is_resolvable for value in flags.values()):
            raise AssertionError(f"trace read h1 {h1}, flags {flags}")
        writer.row(get_sim_time(unit="us"), bench.phase, bench.codes(), h1.to_signed(),
                   {name: int(value) for name, value in flags.items()})


def start_trace(bench):
    """A trace task writing to the CSV file LOGIC_TRACE names, or None when the variable is unset."""
    path = os.environ.get("LOGIC_TRACE")
    if not path:
        return None
    handle = open(path, "w", buffering=1)
    return handle, cocotb.start_soon(write_trace(bench, TraceWriter(handle)))


def stop_trace(trace):
    if trace is not None:
        handle, task = trace
        task.cancel()
        handle.close()


def calibration_clean(fields):
    return fields["cal_done"] == 1 and fields["cal_fail"] == 0 and fields["cal_timeout"] == 0


def split_edges(value):
    return [(value >> (8 * index)) & 0x7F for index in range(4)]


def training_settings(environment):
    """Boost, aggressor (bit offset, phase in UI) and result file of corner_training, from its variables."""
    boost = environment.get("LOGIC_TRAIN_BOOST", "")
    if not re.fullmatch(r"[0-7]", boost):
        raise ValueError(f"LOGIC_TRAIN_BOOST {boost!r} is not a code 0 to 7")
    aggressor = environment.get("LOGIC_TRAIN_AGGRESSOR", "")
    match = re.fullmatch(r"(\d+),(\d(?:\.\d+)?)", aggressor)
    if not match:
        raise ValueError(f"LOGIC_TRAIN_AGGRESSOR {aggressor!r} is not 'offset,phase'")
    result = environment.get("LOGIC_TRAIN_RESULT", "")
    if not result:
        raise ValueError("LOGIC_TRAIN_RESULT names no file")
    return int(boost), (int(match[1]), float(match[2])), result


async def check_isolated_errors(bench, flips):
    await bench.clear_prbs()
    before = await bench.read(PRBS_ERRORS)
    assert before == 0, f"PRBS_ERRORS reads {before} after prbs_clear"
    for offset in flips:
        bench.flip(offset, [offset % 32])
    await bench.word_cycles(max(flips) + 60)
    errors = await bench.read(PRBS_ERRORS)
    assert errors == len(flips), f"PRBS_ERRORS {errors} for {len(flips)} flipped bits"
    assert (await bench.status())["prbs_lock"] == 1


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def registers_before_clock(dut):
    bench = Bench(dut)
    await bench.start(word_clock=False)
    reset = await bench.read(BOOST)
    assert reset == BOOST_RESET and int(dut.boost.value) == BOOST_RESET, f"BOOST reads {reset} after reset"
    trims = [3, -2, 5, -4, 6]
    setting = scan_setting(-20, 20, 128)
    await bench.write_trims(trims)
    await bench.write(H1, to_code(7))
    await bench.write(BOOST, 5)
    await bench.write(SCAN, setting)
    await bench.check_trims(trims, "before clk_word starts")
    assert from_code(await bench.read(H1)) == 7
    assert int(dut.boost.value) == 5, f"boost is {dut.boost.value}"

    await bench.pclk_cycles(200)
    bench.running = True
    await bench.word_cycles(200)
    bench.check_codes(trims, 7, "after clk_word starts")
    await bench.check_trims(trims, "after clk_word starts")
    assert from_code(await bench.read(H1)) == 7
    assert await bench.read(SCAN) == setting


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def clock_stopped_in_calibration(dut):
    bench = Bench(dut, offsets=dict(ep=6.0, em=-5.0, op=9.0, om=-7.0, mon=4.0))
    trims = [2, -3, 4, -1, 5]
    await bench.start_running(trims)
    before = bench.codes()
    assert before == bench.expected_codes(trims, 0), f"codes {before} before calibration"

    await bench.start_calibration()
    await bench.word_cycles(40)
    forced = bench.codes()
    assert forced["op"] in (-63, 63) and forced["om"] == forced["op"], f"odd phase not forced: {forced}"
    bench.running = False

    fields, waited = await bench.wait_timeout()
    assert waited <= CAL_TIMEOUT_CYCLES, f"cal_timeout after {waited} pclk cycles"
    assert fields["cal_busy"] == 0 and fields["cal_done"] == 0, f"status {fields}"
    dut._log.info("cal_timeout after %d pclk cycles with clk_word stopped", waited)

    bench.quiet = False
    bench.running = True
    await bench.word_cycles(40)
    after = bench.codes()
    assert after == before, f"codes {after} after clk_word returns, before the run {before}"
    await bench.check_trims(trims)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def calibration_times_out_with_clock_running(dut):
    bench = Bench(dut)
    await bench.start_running([-3, 1, -2, 3, -4])
    before = bench.codes()

    settle, free_clock = await bench.hold_calibration()
    fields, waited = await bench.poll_timeout(CAL_TIMEOUT_CYCLES // 64 + 64, 20 * WORD_PERIOD_PS // 10000)
    free_clock.cancel()
    settle.value = Release()
    bench.quiet = False
    bench.running = True
    assert fields["cal_timeout"] == 1, f"no cal_timeout within {waited} pclk cycles"
    dut._log.info("cal_timeout after %d pclk cycles with clk_word running", waited)
    assert CAL_TIMEOUT_CYCLES - 64 <= waited <= CAL_TIMEOUT_CYCLES + 64, f"cal_timeout after {waited} pclk cycles"

    await bench.word_cycles(40)
    after = bench.codes()
    assert after == before, f"codes {after} after the time-out, before the run {before}"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def clock_fast_clears_alive(dut):
    bench = Bench(dut)
    await bench.start_running()
    await bench.write(CTRL, ADAPT_EN)
    bench.period_ps = round(WORD_PERIOD_PS / 1.2)
    fields = await bench.wait_status("alive", 0, polls=200, gap=32)
    assert fields["alive"] == 0

    # adaptation holds while the rate is wrong
    await bench.word_cycles(10)
    adaptation = dut.engine.adaptation
    held = [int(adaptation.track_high.value), int(adaptation.track_low.value), int(adaptation.match_count.value)]
    await bench.word_cycles(4000)
    now = [int(adaptation.track_high.value), int(adaptation.track_low.value), int(adaptation.match_count.value)]
    assert now == held, f"adaptation moved from {held} to {now} with clk_word_alive low"
    bench.period_ps = WORD_PERIOD_PS
    await bench.wait_status("alive", 1, polls=200, gap=32)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def offset_beyond_range(dut):
    bench = Bench(dut, offsets=dict(ep=4.0, em=-6.0, op=3.0, om=-2.0, mon=140.0))
    trims = [-1, 2, -3, 1, 4]
    await bench.start_running(trims)
    before = bench.codes()

    fields = await bench.calibrate()
    assert fields["cal_done"] == 1 and fields["cal_timeout"] == 0, f"status {fields}"
    assert fields["cal_fail"] == 0b10000, f"cal_fail {fields['cal_fail']:05b}, expected 10000"
    await bench.word_cycles(20)
    after = bench.codes()
    assert after == before, f"codes {after} after cal_fail, before the run {before}"
    await bench.check_trims(trims)

    await bench.wait_lock()
    await bench.clear_prbs(1000)
    errors, compared = await bench.prbs_counts()
    assert errors == 0 and compared >= 25000, f"{errors} errors in {compared} bits"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def one_error_counted(dut):
    bench = Bench(dut)
    await bench.start_locked()
    await check_isolated_errors(bench, [25])


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def five_errors_counted(dut):
    bench = Bench(dut)
    await bench.start_locked()
    await check_isolated_errors(bench, [21, 34, 47, 60, 73])


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def eight_errors_drop_lock(dut):
    bench = Bench(dut)
    await bench.start_locked()
    await bench.clear_prbs()
    falls = bench.lock_falls
    bench.flip(6, [1, 5, 9, 13, 17, 21, 25])
    await bench.word_cycles(40)
    assert bench.lock_falls == falls, "lock dropped on seven errors in one word"
    bench.flip(6, [1, 5, 9, 13, 17, 21, 25, 29])
    await bench.word_cycles(40)
    assert bench.lock_falls == falls + 1, "lock held through eight errors in one word"
    errors = await bench.read(PRBS_ERRORS)
    assert errors == 15, f"PRBS_ERRORS {errors} for seven and eight flipped bits"


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def constant_zero_never_locks(dut):
    bench = Bench(dut)
    bench.zeros = True
    await bench.start_running()
    await bench.word_cycles(2000)
    assert (await bench.status())["prbs_lock"] == 0
    assert int(dut.engine.prbs.lock.value) == 0 and bench.lock_falls == 0, "lock seen on zeros"

    bench.zeros = False
    await bench.wait_lock()
    bench.zeros = True
    await bench.word_cycles(20)
    assert bench.lock_falls == 1, "lock held on an all-zero word"
    await bench.word_cycles(500)
    assert (await bench.status())["prbs_lock"] == 0


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def counter_read_not_torn(dut):
    bench = Bench(dut)
    await bench.start_locked()
    await bench.clear_prbs()
    total = 0x110
    for count in range(total):
        bench.flip(10 + 16 * count, [7])

    reads = []
    for _ in range(2000):
        reads.append(await bench.read(PRBS_ERRORS))
        if reads[-1] >= total:
            break
    assert reads[-1] == total, f"PRBS_ERRORS ends at {reads[-1]:#x}, expected {total:#x}"
    bad = [(a, b) for a, b in zip(reads, reads[1:]) if b < a or b - a > 2]
    assert not bad, f"torn reads {[(hex(a), hex(b)) for a, b in bad[:4]]}"
    assert 0xFF in reads or 0x100 in reads, "no read near the 0xFF to 0x100 step"

    # the last complete copy stays readable with clk_word stopped
    bench.running = False
    await bench.pclk_cycles(100)
    stopped = [await bench.prbs_counts() for _ in range(2)]
    await bench.pclk_cycles(1000)
    stopped.append(await bench.prbs_counts())
    assert len(set(stopped)) == 1 and stopped[0][0] == total and stopped[0][1] > 0, f"reads {stopped} while stopped"


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def scan_edges_match_eye(dut):
    bench = Bench(dut, offsets=CALIBRATION_OFFSETS_MV)
    await bench.start_running()
    fields = await bench.calibrate()
    assert fields["cal_done"] == 1 and fields["cal_fail"] == 0, f"status {fields}"
    await bench.write(H1, to_code(SCAN_H1))
    await bench.start_scan()
    fields = await bench.wait_status("scan_done", 1, polls=400, gap=128)
    edges = await bench.read_edges()
    trim_mon = from_code(await bench.read(TRIM[4]))
    await bench.check_edges(edges, fields["scan_edge_missing"], 0, trim_mon)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def scan_edge_outside_range(dut):
    bench = Bench(dut)
    await bench.start_running()
    await bench.set_up_scan(scan_setting(0, 35, 256))
    await bench.start_scan()
    await bench.finish_scan(ONLY_ONES_AFTER_ZERO, 0)


@cocotb.test(timeout_time=8, timeout_unit="ms")
async def normal_training(dut):
    bench = Bench(dut, offsets=CALIBRATION_OFFSETS_MV)
    trace = start_trace(bench)
    await bench.start_running()

    # calibration
    bench.phase = "calibration"
    fields = await bench.calibrate()
    assert calibration_clean(fields), f"status {fields}"
    trims = await bench.read_trims()
    bench.check_residuals(trims)

    # adaptation
    bench.phase = "adaptation"
    await bench.write(CTRL, ADAPT_EN)
    await bench.wait_status("adapt_locked", 1, polls=400, gap=256)
    h1 = from_code(await bench.read(H1))
    levels = bench.lane.conditioned_levels()
    lane_h1_mv = (levels[(1, 1)] - levels[(1, 0)]) / 2
    dut._log.info("h1 %d steps against the lane's %.1f mV", h1, lane_h1_mv)
    assert abs(h1 * bench.step_mv - lane_h1_mv) <= 2 * bench.step_mv, f"h1 {h1} steps against {lane_h1_mv} mV"
    await bench.write(CTRL, 0)

    # margin scan
    bench.phase = "scan"
    await bench.write(CTRL, SCAN_START)
    await bench.finish_scan(0, trims[4], polls=400)

    # prbs check
    bench.phase = "prbs"
    await bench.clear_prbs(2000)
    fields = await bench.status()
    errors, compared = await bench.prbs_counts()
    dut._log.info("prbs %d errors in %d bits", errors, compared)
    assert fields["prbs_lock"] == 1 and errors == 0 and compared >= 60000, f"{errors} errors in {compared} bits"
    stop_trace(trace)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def calibration_owns_codes(dut):
    bench = Bench(dut, offsets=CALIBRATION_OFFSETS_MV)
    await bench.start_running()
    await bench.start_calibration()
    await bench.word_cycles(20)

    # owned while it runs
    for address in TRIM:
        await bench.refuse(address, to_code(9))
    await bench.refuse(H1, to_code(5))
    await bench.refuse(BOOST, 6)
    await bench.refuse(CTRL, CAL_START)
    await bench.refuse(CTRL, SCAN_START)
    assert (await bench.status())["cal_busy"] == 1, "calibration ended before every write was tried"

    # SCAN is not the calibration's, and holds until the next scan starts
    await bench.write(SCAN, scan_setting(-10, 10, 64))
    assert (await bench.status())["write_refused"] == 0, "write_refused set by a SCAN write"

    fields = await bench.end_calibration()
    assert calibration_clean(fields), f"status {fields}"
    assert fields["scan_busy"] == 0 and fields["scan_done"] == 0, f"the refused scan_start left {fields}"
    trims = await bench.read_trims()
    bench.check_residuals(trims)
    assert from_code(await bench.read(H1)) == 0 and int(dut.boost.value) == BOOST_RESET, "H1 or BOOST moved"
    await bench.word_cycles(20)
    bench.check_codes(trims, 0, "after the calibration")
    assert await bench.read(SCAN) == scan_setting(-10, 10, 64)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def adaptation_owns_codes(dut):
    bench = Bench(dut)
    trims = [2, -1, 3, -2, 1]
    await bench.start_running(trims, h1=4)
    await bench.write(CTRL, ADAPT_EN)
    await bench.word_cycles(100)
    adaptation = dut.engine.adaptation
    matches = int(adaptation.match_count.value)

    # owned while adapt_en is high
    await bench.refuse(H1, to_code(12))
    for address in TRIM:
        await bench.refuse(address, to_code(-9))
    await bench.refuse(BOOST, 5)
    await bench.refuse(CTRL, ADAPT_EN | CAL_START)

    # h1 moves only at the end of a pair of medians, far beyond these writes
    assert await bench.read(CTRL) == ADAPT_EN, "adapt_en changed by a refused write"
    assert dut.engine.h1.value.to_signed() == 4, f"h1 {dut.engine.h1.value.to_signed()} after refused writes"
    bench.check_codes(trims, 4, "after refused writes", adapting=True)
    assert int(dut.boost.value) == BOOST_RESET and (await bench.status())["cal_busy"] == 0
    assert int(adaptation.match_count.value) > matches, "adaptation stopped"

    # with adaptation off H1 is the host's again
    await bench.write(CTRL, 0)
    await bench.write(H1, to_code(6))
    await bench.word_cycles(40)
    bench.check_codes(trims, 6, "after H1 = 6")


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def scan_owns_settings(dut):
    bench = Bench(dut)
    await bench.start_running()
    setting = scan_setting(0, 35, 256)
    await bench.set_up_scan(setting)
    await bench.start_scan()
    await bench.word_cycles(20)

    # a high code of 10 or one sample a step would have ended the scan early with every edge missing
    await bench.refuse(SCAN, scan_setting(0, 10, 1))
    await bench.refuse(CTRL, SCAN_START)
    await bench.refuse(CTRL, CAL_START)
    for address in TRIM:
        await bench.refuse(address, to_code(3))
    await bench.refuse(H1, to_code(2))
    await bench.refuse(BOOST, 4)
    fields = await bench.status()
    assert fields["scan_busy"] == 1 and fields["cal_busy"] == 0, f"status {fields} after the refused writes"
    assert await bench.read(SCAN) == setting, "SCAN changed by a refused write"

    fields = await bench.wait_status("scan_done", 1, polls=200, gap=128)
    assert fields["scan_busy"] == 0, f"scan_busy with scan_done, status {fields}"
    edges = await bench.read_edges()
    await bench.check_edges(edges, fields["scan_edge_missing"], ONLY_ONES_AFTER_ZERO, 0)
    bench.check_codes([0] * 5, SCAN_H1, "after the scan")


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def scan_settings_out_of_range(dut):
    bench = Bench(dut)
    await bench.start_running()
    setting = scan_setting(20, 35, 256)
    await bench.set_up_scan(setting)

    # codes are sign-magnitude, so -5 above -10 is a low code above the high one
    for refused in (scan_setting(20, 35, 0), scan_setting(10, 5, 256), scan_setting(-5, -10, 256),
                    scan_setting(5, -5, 256), setting | 0x80, setting | 0x8000):
        await bench.refuse(SCAN, refused)
        assert await bench.read(SCAN) == setting, f"SCAN changed by the refused {refused:#010x}"
    for taken in (scan_setting(-10, -5, 1), scan_setting(7, 7, 65535), setting):
        await bench.write(SCAN, taken)
        assert await bench.read(SCAN) == taken, f"SCAN reads {await bench.read(SCAN):#010x} after {taken:#010x}"

    # 16 steps of 256 samples and 8 settling cycles, and the samples of a step must span the 127 bits of PRBS7
    await bench.start_scan()
    cycles = 0
    while not int(dut.engine.scan_finish.value):
        await bench.word_cycles(1)
        cycles += 1
        assert cycles <= 16 * 264 + 40, f"scan still running after {cycles} clk_word cycles"
    assert cycles >= 16 * 264, f"scan ended after {cycles} clk_word cycles"
    await bench.finish_scan(ONLY_ONES_AFTER_ZERO, 0, polls=20, gap=16)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def codes_out_of_range(dut):
    bench = Bench(dut)
    trims = [3, -2, 5, -4, 6]
    await bench.start_running(trims, h1=7)

    # a two's complement -3 would read as the code -61
    await bench.refuse(TRIM[0], 0xFFFFFFFD)
    await bench.refuse(TRIM[4], to_code(-6) | 0x80)
    await bench.refuse(H1, to_code(7) | 0x100)
    await bench.refuse(BOOST, 8)
    await bench.refuse(CTRL, CAL_START | SCAN_START)
    await bench.refuse(CTRL, ADAPT_EN | (1 << 4))
    for address in (SCAN_EDGES, PRBS_ERRORS, PRBS_BITS, UNMAPPED):
        await bench.refuse(address, 0)
    await bench.check_trims(trims, "after the refused writes")
    assert from_code(await bench.read(H1)) == 7
    fields = await bench.status()
    assert fields["cal_busy"] == 0 and fields["scan_busy"] == 0 and await bench.read(CTRL) == 0, f"status {fields}"
    await bench.word_cycles(40)
    bench.check_codes(trims, 7, "after the refused writes")
    assert int(dut.boost.value) == BOOST_RESET

    # reads and other STATUS bits leave write_refused set
    assert await bench.transfer_write(BOOST, 9)
    for _ in range(3):
        assert (await bench.status())["write_refused"] == 1, "write_refused cleared by a read"
    await bench.write(STATUS, 0xFFFF)
    assert (await bench.status())["write_refused"] == 1, "write_refused cleared without its bit"
    await bench.write(STATUS, WRITE_REFUSED)
    assert (await bench.status())["write_refused"] == 0


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def writes_kept_after_timeout(dut):
    bench = Bench(dut)
    trims = [2, -3, 4, -1, 5]
    await bench.start_running(trims)

    bench.running = False
    await bench.write(CTRL, CAL_START)
    await bench.wait_timeout()

    # these wait behind the abort in the stalled crossing and must travel after it
    await bench.write(TRIM[0], to_code(-6))
    await bench.write(H1, to_code(5))
    await bench.write(CTRL, ADAPT_EN)
    bench.running = True
    await bench.word_cycles(200)
    trims[0] = -6
    bench.check_codes(trims, 5, "after clk_word returns", adapting=True)
    await bench.check_trims(trims)
    assert from_code(await bench.read(H1)) == 5
    assert (await bench.status())["cal_busy"] == 0


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def calibration_withdrawn_in_crossing(dut):
    bench = Bench(dut)
    trims = [-2, 3, -4, 1, -5]
    await bench.start_running(trims)

    # the TRIM0 write holds the stopped crossing, so cal_start waits behind it until the calibration ends
    bench.running = False
    await bench.write(TRIM[0], to_code(6))
    await bench.write(CTRL, CAL_START)
    await bench.wait_timeout()

    bench.running = True
    started = False
    for _ in range(200):
        await bench.word_cycles(1)
        started = started or bool(int(dut.engine.cal_busy.value))
    assert not started, "the calibration ran after it had ended on pclk"
    trims[0] = 6
    bench.check_codes(trims, 0, "after clk_word returns")
    await bench.check_trims(trims)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def scan_ends_on_clock_loss(dut):
    bench = Bench(dut)
    await bench.start_running()
    await bench.set_up_scan(scan_setting(-35, 35, 256))
    await bench.start_scan()
    await bench.word_cycles(20 * 264)
    engine = dut.engine
    assert int(engine.scan_busy.value) == 1 and bench.codes()["mon"] != 0, "scan not under way"
    toggle = int(engine.scan_done_toggle.value)

    # clk_word stops mid-scan
    bench.running = False
    await bench.wait_status("alive", 0, polls=100, gap=64)
    fields = await bench.status()
    assert fields["scan_busy"] == 0 and fields["scan_done"] == 1, f"status {fields} with clk_word stopped"
    assert fields["scan_edge_missing"] == 0b1111, f"scan_edge_missing {fields['scan_edge_missing']:04b}"
    assert await bench.read(SCAN_EDGES) == 0, "SCAN_EDGES not cleared by the cut-short scan"
    setting = scan_setting(0, 35, 256)
    await bench.write(SCAN, setting)
    assert await bench.read(SCAN) == setting, "SCAN write not taken after the scan ended"

    # the engine ends its own scan on clk_word_alive, and the monitor goes back to its trim
    bench.running = True
    await bench.wait_status("alive", 1, polls=200, gap=32)
    assert int(engine.scan_busy.value) == 0, "engine still scanning after clk_word returned"
    assert int(engine.scan_done_toggle.value) == toggle, "the cut-short scan finished in the engine"
    bench.check_codes([0] * 5, SCAN_H1, "after clk_word returned")

    # a new scan runs on the settings written while clk_word was stopped
    await bench.start_scan()
    await bench.finish_scan(ONLY_ONES_AFTER_ZERO, 0)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def adaptation_restarts_clean(dut):
    bench = Bench(dut)
    trims = [1, -1, 2, -2, 3]
    await bench.start_running(trims)
    adaptation = dut.engine.adaptation

    # the first run leaves the (1,1) median well above zero
    await bench.write(CTRL, ADAPT_EN)
    await bench.word_cycles(3000)
    stale = adaptation.track_high.value.to_signed()
    dut._log.info("first run left the (1,1) median at %.2f steps", stale / 16)
    assert stale >= 10 * 16, f"(1,1) median at {stale / 16:.2f} steps after the first run"
    await bench.write(CTRL, 0)
    await bench.word_cycles(40)
    assert bench.codes()["mon"] == trims[4], f"code_mon {bench.codes()['mon']} with adaptation off"

    # the second run starts from the reset medians
    await bench.write(CTRL, ADAPT_EN)
    engine = dut.engine
    for _ in range(100):
        await FallingEdge(dut.clk_word)
        if int(engine.adapt_en.value):
            break
    assert int(engine.adapt_en.value), "adapt_en did not reach the engine"
    state = {name: int(getattr(adaptation, name).value)
             for name in ("track_high", "track_low", "tracking_low", "match_count", "locked")}
    assert all(value == 0 for value in state.values()), f"second run starts from {state}"
    monitor = []
    for _ in range(16):
        await bench.word_cycles(1)
        monitor.append(bench.codes()["mon"])
    assert all(abs(code - trims[4]) <= 1 for code in monitor), f"code_mon {monitor} at the second start"
    await bench.word_cycles(3000)
    again = adaptation.track_high.value.to_signed()
    assert abs(again - stale) <= 2 * 16, f"(1,1) median at {again / 16:.2f} steps, first run {stale / 16:.2f}"


async def control_write_at_falling_edges(dut, data):
    """A CTRL write driven from the falling edges of pclk, so that it is taken two rising edges later."""
    for signal, value in ((dut.psel, 1), (dut.penable, 0), (dut.pwrite, 1), (dut.paddr, CTRL), (dut.pwdata, data)):
        signal.value = value
    await FallingEdge(dut.pclk)
    dut.penable.value = 1
    await FallingEdge(dut.pclk)
    assert int(dut.pslverr.value) == 0, f"CTRL write of {data:#x} refused"
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def watch_calibration_commands(dut, transfers):
    engine = dut.engine
    while True:
        await FallingEdge(dut.clk_word)
        command = (int(engine.cal_abort.value), int(engine.cal_start.value))
        if any(command):
            transfers.append(command)


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def calibration_abort_and_start_together(dut):
    bench = Bench(dut, offsets=CALIBRATION_OFFSETS_MV)
    await bench.start_running([-3, 1, -2, 3, -4])
    transfers = []
    cocotb.start_soon(watch_calibration_commands(dut, transfers))

    settle, free_clock = await bench.hold_calibration()
    timer = dut.registers.cal_timer
    await FallingEdge(dut.pclk)
    await bench.pclk_cycles(CAL_TIMEOUT_CYCLES - 1 - 300 - int(timer.value))
    free_clock.cancel()
    bench.running = True

    # a CTRL write launched on the time-out's edge keeps the crossing busy, so the abort waits for cal_start
    async with bench.bus:
        while True:
            await FallingEdge(dut.pclk)
            if int(timer.value) == CAL_TIMEOUT_CYCLES - 3:
                break
        await control_write_at_falling_edges(dut, 0)
        await FallingEdge(dut.pclk)
        await control_write_at_falling_edges(dut, CAL_START)
    settle.value = Release()

    fields = await bench.end_calibration()
    dut._log.info("abort and start transfers seen by the engine: %s", transfers)
    assert transfers[:2] == [(0, 1), (1, 1)], f"transfers {transfers}, expected a start, then abort with start"
    assert calibration_clean(fields), f"status {fields}"

    found = await bench.read_trims()
    bench.check_residuals(found)
    await bench.word_cycles(20)
    bench.check_codes(found, 0, "after the calibration")


# left out of run_logic's list: tb/train.py runs it at one corner and reads the codes it writes
@cocotb.test(timeout_time=10, timeout_unit="ms")
async def corner_training(dut):
    boost, aggressor, result_path = training_settings(os.environ)
    bench = Bench(dut)
    bench.lane.set_aggressor(*aggressor, active=True)
    trace = start_trace(bench)
    await bench.start_running()
    await bench.write(BOOST, boost)
    await bench.word_cycles(8)
    written = await bench.read(BOOST)
    assert written == boost and int(dut.boost.value) == boost, f"BOOST reads {written}, port {dut.boost.value}"

    # calibration
    bench.phase = "calibration"
    fields = await bench.calibrate()
    assert calibration_clean(fields), f"status {fields}"
    trims = await bench.read_trims()

    # adaptation
    bench.phase = "adaptation"
    await bench.write(CTRL, ADAPT_EN)
    await bench.wait_status("adapt_locked", 1, polls=400, gap=256)
    await bench.write(CTRL, 0)
    await bench.word_cycles(40)
    h1 = from_code(await bench.read(H1))

    # margin scan
    bench.phase = "scan"
    await bench.write(CTRL, SCAN_START)
    fields = await bench.wait_status("scan_done", 1, polls=400, gap=128)
    edges = await bench.read_edges()
    missing = fields["scan_edge_missing"]
    scan = {name: None if (missing >> index) & 1 else from_code(edges[index])
            for index, name in enumerate(EDGE_NAMES)}

    # prbs check
    bench.phase = "prbs"
    await bench.clear_prbs(2000)
    fields = await bench.status()
    errors, compared = await bench.prbs_counts()
    codes = bench.codes()
    stop_trace(trace)
    dut._log.info("codes %s, trims %s, h1 %d, scan %s, prbs %d errors in %d bits", codes, trims, h1, scan,
                  errors, compared)
    assert codes == bench.expected_codes(trims, h1), f"codes {codes} from trims {trims} and h1 {h1}"

    result = {"boost": boost, "codes": codes, "trims": dict(zip(SLICERS, trims)), "h1": h1, "scan_edges": scan,
              "prbs_lock": fields["prbs_lock"], "prbs_errors": errors, "prbs_bits": compared}
    with open(result_path, "w") as handle:
        json.dump(result, handle, indent=1)
