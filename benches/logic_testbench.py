"""Logic testbench around the model's plant"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.plant import Plant

CLOCK_PS = 62500
FRAME = 128
RESET_CLOCKS = 4
WATCH_FRAMES = 2
LIMIT_FRAMES = 64
RECORD_PREFIX = "logic-case "
END_PREFIX = "logic-end "

OUTPUTS = ("cal_done", "cal", "reset_n", "clamp1_n", "clamp2_n", "p1", "p2", "slot", "rd",
           "prst_n", "latch", "dac", "trim")


def word(codes):
    return sum(code << (6 * channel) for channel, code in enumerate(codes))


def split(value):
    return [(value >> (6 * channel)) & 0x3F for channel in range(4)]


@cocotb.test()
async def cases(dut):
    with open(os.environ["BLUME_LOGIC_CASES"]) as f:
        case_list = json.load(f)

    # Start in reset with the inputs still
    dut.rst_n.value = 0
    dut.cmp.value = 0
    dut.cal_skip.value = 0
    dut.trim_load.value = 0
    dut.trim_in.value = 0
    Clock(dut.clk, CLOCK_PS, unit="ps").start(start_high=False)

    for case in case_list:
        record = await run_case(dut, case)
        print(RECORD_PREFIX + json.dumps(record), flush=True)
    print(f"{END_PREFIX}{len(case_list)}", flush=True)


async def run_case(dut, case):
    clk = dut.clk
    outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
    skip = case["kind"] == "skip"
    load_in_run = case["kind"] == "load"

    # Assert reset off the clock edges and set this case's inputs
    await FallingEdge(clk)
    dut.rst_n.value = 0
    dut.cmp.value = 0
    dut.cal_skip.value = int(skip)
    dut.trim_load.value = int(skip)
    dut.trim_in.value = word(case["codes"]) if skip else 0
    for _ in range(RESET_CLOCKS):
        await FallingEdge(clk)

    # Release between two rising edges, so that no edge races the asynchronous reset
    dut.rst_n.value = 1
    t_release = get_sim_time("ps")
    plant = Plant(case["params"], case["seed"])
    plant.start()

    record = {
        "index": case["index"], "clocks": 0, "unknown_edges": 0, "first_unknown": None,
        "done_clock": None, "done_ps": None, "done_fell": False, "codes": None,
        "trim_moved": False, "trim_after_load": None, "decisions": [0, 0, 0, 0],
        "cal_edges": 0, "rd_edges": 0, "latch_edges": 0,
    }
    held = None
    load_clock = None
    end_clock = LIMIT_FRAMES * FRAME
    pending_cmp = None
    az_sampled = [False] * 4
    prev_p1 = prev_prst = prev_latch = 0
    rising = RisingEdge(clk)
    read_only = ReadOnly()

    clock = 0
    while clock < end_clock:
        clock += 1
        await rising

        # Drive inputs for the next edge
        if pending_cmp is not None:
            dut.cmp.value = pending_cmp
            pending_cmp = None
        if skip and clock == 1:
            dut.trim_load.value = 0
        if load_clock is not None and clock == load_clock:
            dut.trim_load.value = 1
            dut.trim_in.value = word(case["codes"])
        if load_clock is not None and clock == load_clock + 1:
            dut.trim_load.value = 0
        await read_only
        record["clocks"] = clock

        # Count edges with an unknown output bit
        unknown = [name for name, handle in outputs if not handle.value.is_resolvable]
        if unknown:
            record["unknown_edges"] += 1
            if record["first_unknown"] is None:
                record["first_unknown"] = f"{', '.join(unknown)} at clock edge {clock}"
            continue

        trim = dut.trim.value.to_unsigned()
        done = int(dut.cal_done.value)
        record["cal_edges"] += int(dut.cal.value)
        record["rd_edges"] += int(dut.rd.value.to_unsigned() != 0)
        if skip and clock == 1:
            record["trim_after_load"] = split(trim)

        # Watch normal operation after cal_done, through a load in the load case
        if record["done_clock"] is None and done:
            record["done_clock"] = clock
            record["done_ps"] = int(round(get_sim_time("ps") - t_release))
            record["codes"] = split(trim)
            held = trim
            end_clock = clock + WATCH_FRAMES * FRAME
            if load_in_run:
                load_clock = clock + FRAME
                end_clock += FRAME
        elif record["done_clock"] is not None:
            if not done:
                record["done_fell"] = True
            if load_clock is not None and clock == load_clock + 1:
                record["trim_after_load"] = split(trim)
                held = trim
            elif trim != held:
                record["trim_moved"] = True

        # Advance the plant on each P1 rise
        p1 = dut.p1.value.to_unsigned()
        rises = p1 & ~prev_p1
        prev_p1 = p1
        if rises:
            cal = int(dut.cal.value)
            reset = not int(dut.reset_n.value)
            for channel in range(4):
                if rises >> channel & 1:
                    plant.p1(channel, (trim >> (6 * channel)) & 0x3F, cal, reset)

        # Sample V1 where the preamp is released in an auto-zero slot
        prst = int(dut.prst_n.value)
        if prst and not prev_prst:
            rd = dut.rd.value.to_unsigned()
            for channel in range(4):
                if rd >> channel & 1 and p1 >> channel & 1:
                    plant.auto_zero(channel)
                    az_sampled[channel] = True
        prev_prst = prst

        # Decide at the latch, answering two edges before the logic reads cmp
        latch = int(dut.latch.value)
        record["latch_edges"] += latch
        if latch and not prev_latch:
            slots = [channel for channel in range(4) if p1 >> channel & 1]
            if len(slots) == 1 and az_sampled[slots[0]]:
                channel = slots[0]
                az_sampled[channel] = False
                pending_cmp = int(plant.decide(channel))
                record["decisions"][channel] += 1
        prev_latch = latch

    return record
