"""cocotb test of the calibration search against a channel plant

The runner passes the plant's factory, its arguments, the results file, the clock bound and the
project's root in BLUME_COSIM_PLANT, BLUME_COSIM_ARGS, BLUME_COSIM_OUT, BLUME_COSIM_MAX_CLOCKS
and BLUME_COSIM_ROOT.
"""

import importlib
import json
import os
import sys
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

CLOCK_PS = 62500            # 16 MHz
RESET_CYCLES = 4            # falling edges with rst_n low, the clock's first at time 0: 187.5 ns
PASSES = 5                  # sign, then bits 8, 4, 2, 1

OUTPUTS = ("cal_done", "cal", "reset_n", "clamp1_n", "clamp2_n", "p1", "p2", "slot", "rd",
           "prst_n", "latch", "dac", "trim")


class CosimCheckError(Exception):
    """The logic or the plant broke the co-simulation's rules"""


def _build_plant():
    root = os.environ.get("BLUME_COSIM_ROOT")
    if root and root not in sys.path:
        sys.path.insert(0, root)
    spec = os.environ["BLUME_COSIM_PLANT"]
    module_name, sep, attr = spec.partition(":")
    if not sep or not module_name or not attr:
        raise CosimCheckError(f"plant factory {spec!r} is not of the form module:callable")
    factory = importlib.import_module(module_name)
    for part in attr.split("."):
        factory = getattr(factory, part)
    with open(os.environ["BLUME_COSIM_ARGS"]) as f:
        args = json.load(f)
    if isinstance(args, dict):
        return factory(**args)
    if isinstance(args, list):
        return factory(*args)
    return factory(args)


def _write(result):
    path = os.environ["BLUME_COSIM_OUT"]
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        json.dump(result, f, indent=1)
    os.replace(tmp, path)


def _bit(value):
    return 1 if value else 0


@cocotb.test()
async def calibrate(dut):
    result = {"status": "error", "message": "the test stopped before its end"}
    try:
        await _calibrate(dut, result)
        result["status"] = "ok"
        result["message"] = ""
    except CosimCheckError as e:
        result["status"] = result.get("status_hint", "error")
        result["message"] = str(e)
        raise
    except Exception as e:
        result["status"] = "plant_error" if result.get("in_plant") else "error"
        result["message"] = f"{type(e).__name__}: {e}"
        result["traceback"] = traceback.format_exc()
        raise
    finally:
        result.pop("status_hint", None)
        result.pop("in_plant", None)
        _write(result)


async def _calibrate(dut, result):
    max_clocks = int(os.environ["BLUME_COSIM_MAX_CLOCKS"])
    result["in_plant"] = True
    plant = _build_plant()
    result["in_plant"] = False

    outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
    clk = dut.clk
    h_p1, h_rd, h_prst_n, h_latch = dut.p1, dut.rd, dut.prst_n, dut.latch
    h_cal, h_reset_n, h_cal_done, h_trim = dut.cal, dut.reset_n, dut.cal_done, dut.trim

    # Inputs: hold the search's inputs still and assert reset with an edge at time zero
    dut.cal_skip.value = 0
    dut.trim_load.value = 0
    dut.trim_in.value = 0
    dut.cmp.value = 0
    dut.rst_n.value = 0
    Clock(clk, CLOCK_PS, unit="ps").start(start_high=False)

    # Release between two rising edges, so that no edge races the asynchronous reset
    for _ in range(RESET_CYCLES):
        await FallingEdge(clk)
    dut.rst_n.value = 1
    t_release = get_sim_time("ps")
    result["in_plant"] = True
    plant.start()
    result["in_plant"] = False

    decisions = []
    az_count = [0, 0, 0, 0]
    dec_count = [0, 0, 0, 0]
    az_slot = [False] * 4       # rd[channel] was high where this slot's P1 began
    frames = 0
    prev_p1 = prev_prst = prev_latch = 0
    pending_cmp = None
    rising = RisingEdge(clk)
    read_only = ReadOnly()
    trim_history = []
    last_trim = None

    for clock in range(1, max_clocks + 1):
        await rising
        if pending_cmp is not None:
            # The answer of the latch one edge ago: in place two edges before the logic reads it
            dut.cmp.value = pending_cmp
            pending_cmp = None
        await read_only

        for name, handle in outputs:
            if not handle.value.is_resolvable:
                result["status_hint"] = "unknown_output"
                raise CosimCheckError(
                    f"output {name} is {handle.value} at clock edge {clock} after the reset release")

        # Record every change of the trim codes with its time from the release
        trim = h_trim.value.to_unsigned()
        if trim != last_trim:
            trim_history.append({"time_us": (get_sim_time("ps") - t_release) / 1e6,
                                 "codes": [(trim >> (6 * ch)) & 0x3F for ch in range(4)]})
            last_trim = trim

        if h_cal_done.value:
            t_done = get_sim_time("ps")
            for ch in range(4):
                if az_count[ch] != PASSES or dec_count[ch] != PASSES:
                    raise CosimCheckError(
                        f"channel {'abcd'[ch]} had {az_count[ch]} auto-zero samples and "
                        f"{dec_count[ch]} decisions before cal_done, not {PASSES} of each")
            result.update(
                codes=[(trim >> (6 * ch)) & 0x3F for ch in range(4)],
                cal_time_us=(t_done - t_release) / 1e6,
                cal_time_ps=int(round(t_done - t_release)),
                clocks=clock,
                frames=frames,
                decisions=decisions,
                trim_history=trim_history,
            )
            return

        p1 = h_p1.value.to_unsigned()
        rises = p1 & ~prev_p1
        prev_p1 = p1
        if rises:
            rd = h_rd.value.to_unsigned()
            trim = h_trim.value.to_unsigned()
            cal = _bit(h_cal.value)
            reset = not h_reset_n.value
            for ch in range(4):
                if rises >> ch & 1:
                    if ch == 0:
                        frames += 1
                    az_slot[ch] = bool(rd >> ch & 1)
                    result["in_plant"] = True
                    plant.p1(ch, (trim >> (6 * ch)) & 0x3F, cal, bool(reset))
                    result["in_plant"] = False

        prst = _bit(h_prst_n.value)
        if prst and not prev_prst:
            rd = h_rd.value.to_unsigned()
            for ch in range(4):
                if rd >> ch & 1:
                    if not az_slot[ch] or not (p1 >> ch & 1):
                        raise CosimCheckError(
                            f"prst_n rose with rd[{ch}] high outside channel {'abcd'[ch]}'s "
                            f"auto-zero slot at clock edge {clock}")
                    if az_count[ch] != dec_count[ch]:
                        raise CosimCheckError(
                            f"second auto-zero sample of channel {'abcd'[ch]} in pass "
                            f"{dec_count[ch]} at clock edge {clock}")
                    az_count[ch] += 1
                    result["in_plant"] = True
                    plant.auto_zero(ch)
                    result["in_plant"] = False
        prev_prst = prst

        latch = _bit(h_latch.value)
        if latch and not prev_latch:
            slots = [ch for ch in range(4) if p1 >> ch & 1]
            if len(slots) != 1:
                raise CosimCheckError(
                    f"latch rose with p1 = {p1:04b} at clock edge {clock}: no single slot")
            ch = slots[0]
            if az_count[ch] != dec_count[ch] + 1:
                raise CosimCheckError(
                    f"decision of channel {'abcd'[ch]} in pass {dec_count[ch]} without its own "
                    f"auto-zero sample at clock edge {clock}")
            if dec_count[ch] >= PASSES:
                raise CosimCheckError(
                    f"decision {dec_count[ch] + 1} of channel {'abcd'[ch]} at clock edge {clock}")
            result["in_plant"] = True
            answer = plant.decide(ch)
            result["in_plant"] = False
            if answer not in (0, 1):
                result["status_hint"] = "plant_error"
                raise CosimCheckError(f"plant.decide({ch}) answered {answer!r}, not 0 or 1")
            answer = int(answer)
            pending_cmp = answer
            decisions.append({"channel": ch, "pass": dec_count[ch], "answer": answer,
                              "time_us": (get_sim_time("ps") - t_release) / 1e6})
            dec_count[ch] += 1
        prev_latch = latch

    result["status_hint"] = "timeout"
    raise CosimCheckError(f"cal_done did not rise within {max_clocks} clock edges of the reset release")
