"""Integrator core settling and memory across its clamp"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import wholechip as wc
from model.blocks import core_start

STEP_AT = 1.5e-6
A_OPENS = 2.4375e-6
B_CLOSES = 3.5625e-6
B_OPENS = 4.4375e-6
STOP_US = 4.6

DECK = """* Blume integrator core, channel A then channel B across the clamp
.include {header}
.include {netlist}
{options}

* Supplies and board references through 50 ohm with 100 nF
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vag_src vag_s 0 1.5
rag vag_s vag 50
cag vag 0 100n
vhigh_src vhigh_s 0 {high}
rhigh vhigh_s vhigh 50
chigh vhigh 0 100n
vlow_src vlow_s 0 {low}
rlow vlow_s vlow 50
clow vlow 0 100n
xbias vbn vbp vbcn vbcp vdd 0 bias

* Controls at logic level: reset until 1.04 us, the clamp between the two channels' phases as in
* a slot, channel A for one P1 with the sampling capacitor's flip, then channel B for one P1
v_reset reset_in 0 pwl(0 {{vddd}} 1.0375u {{vddd}} 1.0395u 0)
v_clamp clamp_in 0 pwl(0 {{vddd}} 1.0375u {{vddd}} 1.0395u 0 2.5u 0 2.502u {{vddd}} 3.5u {{vddd}} 3.502u 0)
v_a a_in 0 pwl(0 0 1.0625u 0 1.0645u {{vddd}} 2.4375u {{vddd}} 2.4395u 0)
v_b b_in 0 pwl(0 0 3.5625u 0 3.5645u {{vddd}} 4.4375u {{vddd}} 4.4395u 0)
v_step step_in 0 pwl(0 0 1.5u 0 1.502u {{vddd}})
xlu_reset reset_in reset_h reset_hb vddd vdd 0 level_up
xlu_clamp clamp_in clamp_h clamp_hb vddd vdd 0 level_up
xlu_a a_in a_h a_hb vddd vdd 0 level_up
xlu_b b_in b_h b_hb vddd vdd 0 level_up
xlu_step step_in step_h step_hb vddd vdd 0 level_up
xdr_reset reset_h rst rstb vdd 0 driver_single
xdr_clamp clamp_h clamp clampb clamp_late clamp_lateb vdd 0 driver
xdr_a a_h ea eab la lab vdd 0 driver
xdr_b b_h eb ebb lb lbb vdd 0 driver
xdr_step step_h step_early step_earlyb step_late step_lateb vdd 0 driver

* Core: channels C and D open
xdut x out vag ea eab la lab eb ebb lb lbb 0 vdd 0 vdd 0 vdd 0 vdd
+ clamp clampb rst rstb vbn vbp vbcn vbcp vdd 0 integrator

* Sampling capacitor: half of CI from vhigh to vlow, a step of half their difference on channel A
xcs x cs_bottom cap_cmim w=57.81u l=57.81u
xss_n cs_bottom step_earlyb vhigh 0 sg13_hv_nmos w=4u l=0.45u
xss_p cs_bottom step_early vhigh vdd sg13_hv_pmos w=8u l=0.4u
xsr_n cs_bottom step_late vlow 0 sg13_hv_nmos w=4u l=0.45u
xsr_p cs_bottom step_lateb vlow vdd sg13_hv_pmos w=8u l=0.4u

* Output pin
rpin out pin 500
cpin pin 0 4p

* Start the amplifier at the operating point of the OTA deck, its loop and every capacitor plate
* at VAG, and go straight to gmin stepping. In some mismatch samples ngspice's operating point
* for this deck was otherwise a second solution, with the virtual ground 150 mV below VAG and
* drifting, or none.
.options noopiter
{start}
.save v(out) v(xdut.xa) v(xdut.ya) v(xdut.xb) v(xdut.yb)
.control
tran 2n {stop}u 0 5n
wrdata {waves} v(out) v(xdut.xa) v(xdut.ya) v(xdut.xb) v(xdut.yb)
rusage all
.endc
.end
"""

NAMES = ["out", "xa", "ya", "xb", "yb"]
PLATES = [f"xdut.{plate}{c}" for c in "abcd" for plate in "xy"]


class SettlingError(wc.BenchError):
    pass


def write_deck(env, folder, name, high, low, start):
    path = Path(folder) / f"{name}.sp"
    path.write_text(DECK.format(start=core_start(start, "xdut", env["SIGNOFF_NETLIST"], PLATES + ["x", "out"]), options=wc.BLOCK_OPTIONS, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], high=high, low=low,
                                stop=STOP_US, waves=f"{name}.txt"))
    return path


def read(path):
    time, waves = wc.read_wrdata(path, NAMES)
    if time[-1] < (STOP_US - 0.05) * 1e-6:
        raise SettlingError(f"{path} ends at {time[-1] * 1e6:.2f} us (truncated record)")
    at = lambda name, t: float(np.interp(t, time, waves[name]))
    plate = lambda c, t: at(f"y{c}", t) - at(f"x{c}", t)
    return {
        "a_moved": plate("a", A_OPENS + 0.1e-6) - plate("a", STEP_AT - 0.05e-6),
        "b_moved": plate("b", B_OPENS + 0.1e-6) - plate("b", B_CLOSES - 0.05e-6),
        # Take the output's change over the last 200 ns of A's phase as a bound of what is left
        "tail": at("out", A_OPENS - 10e-9) - at("out", A_OPENS - 210e-9),
    }


def simulate(env, folder, start):
    """Unsettled share and carried share of each integrator, from a rising and a falling step."""
    # Step INT1 by +0.5 V and by -0.5 V, which keeps its output 1 V from either rail
    paths = [write_deck(env, folder, "settle_rise", 2.0, 1.0, start),
             write_deck(env, folder, "settle_fall", 1.0, 2.0, start)]
    wc.run_blocks(paths)
    rise, fall = (read(Path(folder) / f"{name}.txt") for name in ("settle_rise", "settle_fall"))
    step = rise["a_moved"] - fall["a_moved"]
    if not 0.95 < step < 1.05:
        raise SettlingError(f"channel A moved {step:.3f} V between the two runs, 1 V expected")
    return {
        "settle": abs(rise["tail"] - fall["tail"]) / abs(step),
        "memory": (rise["b_moved"] - fall["b_moved"]) / step,
        "step_v": step,
    }
