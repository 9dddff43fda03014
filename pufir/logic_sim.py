"""cocotb tests of pufir_logic in Icarus, each reading its job from $PUFIR_JOB and writing to $PUFIR_RESULT."""

import os
import pickle

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Timer

from pufir import deck, prbs
from pufir.frontend import CURSOR_CODE, CURSOR_TAP

# Register map (word addresses)
CTRL, STATUS, DELAY_TRIM, WEIGHT0, SUMMER_TRIM, THRESHOLD = 0x00, 0x01, 0x02, 0x03, 0x08, 0x09
SLICER_TRIM = {"sd0": 0x0A, "se0": 0x0B, "sd1": 0x0C, "se1": 0x0D}
CURSOR, LMS, SEARCH = 0x0E, 0x0F, 0x10
TIMEOUT_CAL, LMS_WORDS, TIMEOUT_LMS, TIMEOUT_SEARCH, TIMEOUT_LEVEL, CHECK_WORDS, TIMEOUT_CHECK = range(0x11, 0x18)
TRIM_RATIO, PRBS_ERRORS, PRBS_WORDS, LEVEL_POS, LEVEL_NEG, SEARCH_STEPS, WORD_COUNT = range(0x18, 0x1F)

START, SKIP_CAL, FINAL_TAPS, CHECK_RESTART, SKIP_SEARCH = 1, 2, 4, 8, 16
PHASES = {1: "cal_summer", 2: "cal_slicers", 3: "lms", 4: "search", 5: "level_pos", 6: "level_neg",
          7: "trim_shift", 8: "final", 9: "check", 11: "cal_cursor"}

# code_pins in the testbench, most significant field first
PIN_FIELDS = ([("delay_trim", 4)] + [(f"w{tap}", 6) for tap in range(deck.TAPS)]
              + [("summer_trim", 7), ("threshold", 7)] + [(name, 8) for name in deck.SLICERS])


def decode_pins(value):
    """Signed codes from the testbench's code_pins (sign bit high for a positive value)."""
    fields = {}
    shift = sum(width for _, width in PIN_FIELDS)
    for name, width in PIN_FIELDS:
        shift -= width
        raw = (value >> shift) & ((1 << width) - 1)
        if name == "delay_trim":
            fields[name] = raw
        else:
            magnitude = raw & ((1 << (width - 1)) - 1)
            fields[name] = magnitude if raw >> (width - 1) else -magnitude
    return deck.Codes(delay_trim=fields["delay_trim"],
                      weights=[fields[f"w{tap}"] for tap in range(deck.TAPS)],
                      summer_trim=fields["summer_trim"], threshold=fields["threshold"],
                      slicer_trims={name: fields[name] for name in deck.SLICERS})


def pack(bits):
    return int(np.dot(np.asarray(bits, dtype=np.int64), 1 << np.arange(len(bits), dtype=np.int64)))


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def unknown_bits(handle):
    return sum(1 for char in str(handle.value) if char in "xXzZuUwW-")


class Bench:
    """One word cycle at a time: feeds the next 32 decisions and waits for the word clock's falling edge."""

    def __init__(self, dut, front_end=None, pattern=None):
        self.dut = dut
        self.front_end = front_end
        self.pattern = prbs.prbs7(prbs.PERIOD) if pattern is None else np.asarray(pattern)
        self.position = 0
        self.cycle = 0
        self.stream = None
        self.codes = None
        self.raw_pins = None
        self.trace = []

    async def reset(self):
        self.dut.rst_n.value = 0
        await Timer(5, unit="ns")
        self.dut.rst_n.value = 1
        for _ in range(4):
            await self.word()

    def read_codes(self):
        return decode_pins(self.dut.code_pins.value.to_unsigned())

    async def word(self):
        if self.stream is not None:
            data, error = self.stream(self.position)
        else:
            raw = self.dut.code_pins.value.to_unsigned()
            if raw != self.raw_pins:
                self.raw_pins = raw
                self.codes = decode_pins(raw)
                self.trace.append((self.cycle, self.codes))
            data, error = self.front_end.decide(self.codes, self.pattern, self.position, 32)
        self.position += 32
        self.dut.feed_data.value = pack(data)
        self.dut.feed_error.value = pack(error)
        await FallingEdge(self.dut.ck_word)
        self.cycle += 1

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value & 0xFFFF
        self.dut.reg_wen.value = 1
        await self.word()
        self.dut.reg_wen.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.word()
        return self.dut.reg_rdata.value.to_unsigned()

    async def read_codes_by_bus(self):
        values = {}
        for name, address in [("delay_trim", DELAY_TRIM), ("summer_trim", SUMMER_TRIM),
                              ("threshold", THRESHOLD)] + list(SLICER_TRIM.items()):
            values[name] = signed16(await self.read(address))
        weights = [signed16(await self.read(WEIGHT0 + tap)) for tap in range(deck.TAPS)]
        return deck.Codes(delay_trim=values["delay_trim"], weights=weights, summer_trim=values["summer_trim"],
                          threshold=values["threshold"],
                          slicer_trims={name: values[name] for name in deck.SLICERS})

    async def write_codes(self, codes):
        await self.write(DELAY_TRIM, codes.delay_trim)
        for tap, weight in enumerate(codes.weights):
            await self.write(WEIGHT0 + tap, weight)
        await self.write(SUMMER_TRIM, codes.summer_trim)
        await self.write(THRESHOLD, codes.threshold)
        for name, address in SLICER_TRIM.items():
            await self.write(address, codes.slicer_trims[name])


def status_name(status):
    if status & (1 << 9):
        return "done"
    if status & (1 << 10):
        # bit 11: offset calibration stopped at an end stop, not at its phase's time-out
        stop = ":end_stop" if status & (1 << 11) else ""
        return "failed:" + PHASES.get((status >> 4) & 0xF, "unknown") + stop
    return "running:" + PHASES.get(status & 0xF, "idle")


async def run_training(bench, job):
    """Starts training and runs until it ends or job['max_words'] word cycles pass."""
    front_end = bench.front_end
    ratio = int(round(16 * front_end.threshold_step / front_end.slicer_trim_step))
    await bench.write(TRIM_RATIO, ratio)
    await bench.write(CURSOR, (CURSOR_CODE << 8) | (front_end.sampled_tap() << 4) | CURSOR_TAP)
    for address, value in job.get("registers", {}).items():
        await bench.write(address, value)
    if job.get("start") is not None:
        await bench.write_codes(job["start"])
    await bench.write(CTRL, START | (SKIP_CAL if job.get("skip_cal") else 0)
                      | (SKIP_SEARCH if job.get("skip_search") else 0))
    await bench.word()
    start_cycle = bench.cycle
    logic = bench.dut.dut
    phases = []
    late_writes = []
    # The state is read every eighth word, because each read through the simulator costs as much as a
    # word. A watched run also reads the threshold's writes every word, to find any that lands as the
    # sequencer captures the level (in a word with done high) or outside a phase that adapts.
    while bench.cycle - start_cycle < job["max_words"]:
        await bench.word()
        if job.get("watch_level"):
            written = (logic.adapt_we.value.to_unsigned() >> 7) & 1
            if written and not int(logic.run_search.value) and (
                    int(logic.adapt_done.value) or not (int(logic.run_level.value) or int(logic.run_lms.value))):
                late_writes.append((bench.cycle - start_cycle, logic.status.value.to_unsigned() & 0xF))
        if bench.cycle % 8 == 0:
            phase = logic.status.value.to_unsigned() & 0xF
            if not phases or phases[-1][1] != phase:
                phases.append((bench.cycle - start_cycle, phase))
            if int(bench.dut.train_done.value) or int(bench.dut.train_fail.value):
                break
    status = await bench.read(STATUS)
    result = dict(status=status_name(status), status_word=status,
                  codes=await bench.read_codes_by_bus(),
                  word_cycles=await bench.read(WORD_COUNT),
                  prbs_errors=await bench.read(PRBS_ERRORS),
                  prbs_words=await bench.read(PRBS_WORDS),
                  level_pos=signed16(await bench.read(LEVEL_POS)),
                  level_neg=signed16(await bench.read(LEVEL_NEG)),
                  search_steps=await bench.read(SEARCH_STEPS),
                  trace=bench.trace, start_cycle=start_cycle,
                  phases=[(cycle, PHASES.get(phase, "idle")) for cycle, phase in phases],
                  late_writes=late_writes)
    return result


def _job():
    with open(os.environ["PUFIR_JOB"], "rb") as source:
        return pickle.load(source)


def _finish(result):
    with open(os.environ["PUFIR_RESULT"], "wb") as out:
        pickle.dump(result, out)


@cocotb.test()
async def train_job(dut):
    job = _job()
    bench = Bench(dut, job["front_end"])
    await bench.reset()
    _finish(await run_training(bench, job))


@cocotb.test()
async def reset_job(dut):
    """Unknown output bits while reset is held and eight word cycles after it lets go."""
    bench = Bench(dut)
    bench.stream = lambda position: (bench.pattern[(position + np.arange(32)) % prbs.PERIOD], np.zeros(32))
    dut.rst_n.value = 0
    await Timer(3, unit="ns")
    during = unknown_bits(dut.outputs)
    dut.rst_n.value = 1
    for _ in range(8):
        await bench.word()
    _finish(dict(during=during, after=unknown_bits(dut.outputs), width=len(dut.outputs)))


@cocotb.test()
async def checker_job(dut):
    """The checker's count over a given stream after a restart: job['kind'] is 'prbs', 'flip' or 'zeros'."""
    job = _job()
    bench = Bench(dut)
    pattern = bench.pattern
    flip_at = job.get("flip_at")

    def stream(position):
        index = position + np.arange(32)
        if job["kind"] == "zeros":
            data = np.zeros(32, dtype=int)
        else:
            data = pattern[index % prbs.PERIOD].astype(int)
            if flip_at is not None:
                data = np.where(index == flip_at, 1 - data, data)
        return data, np.zeros(32, dtype=int)

    bench.stream = stream
    await bench.reset()
    await bench.write(CTRL, CHECK_RESTART)
    for _ in range(job["words"]):
        await bench.word()
    # the counts keep running between the two reads, so the words are read first
    words = await bench.read(PRBS_WORDS)
    _finish(dict(errors=await bench.read(PRBS_ERRORS), words=words))


@cocotb.test()
async def votes_job(dut):
    """The LMS engine's turns and votes on random words, for each (cursor, sampled) pair in job['taps']."""
    job = _job()
    bench = Bench(dut)
    random = np.random.default_rng(job.get("seed", 1))
    bench.stream = lambda position: (random.integers(0, 2, 32), random.integers(0, 2, 32))
    await bench.reset()
    adaptation = dut.dut.adaptation
    records = []
    for cursor, sampled in job["taps"]:
        await bench.write(CURSOR, (CURSOR_CODE << 8) | (sampled << 4) | cursor)
        for _ in range(job["words"]):
            await bench.word()
            records.append(dict(cursor=cursor, sampled=sampled, cycle=bench.cycle,
                                data=adaptation.data_word.value.to_unsigned(),
                                error=adaptation.error_word.value.to_unsigned(),
                                turn=adaptation.turn.value.to_unsigned(),
                                serving=int(adaptation.serving.value),
                                tap=adaptation.served_tap.value.to_unsigned(),
                                hits=adaptation.level_hits.value.to_unsigned(),
                                vote=adaptation.tap_vote.value.to_signed()))
    _finish(records)


@cocotb.test()
async def codes_job(dut):
    """Codes written on the bus, as the pins and the bus then give them back."""
    job = _job()
    bench = Bench(dut)
    bench.stream = lambda position: (np.zeros(32), np.zeros(32))
    await bench.reset()
    await bench.write_codes(job["codes"])
    await bench.word()
    _finish(dict(pins=bench.read_codes(), bus=await bench.read_codes_by_bus()))
