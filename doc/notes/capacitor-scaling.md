# Loads written for the 4 pF design

Two runs failed while the capacitors were scaled by 2.5 for the noise row (`doc/notes/noise-estimate.md`).

## The settling block's step

The model's settling block (`model/settling_block.py`) integrates a 1 V step onto channel A by flipping a sampling capacitor of half of CI. It was written as a 36.6 um cap_cmim for the 4 pF CI, so on the 10 pF CI the first model run at tt stopped with "channel A moved 0.401 V between the two runs, 1 V expected". The sampling capacitor is now 57.81 um, half of the 10 pF CI with its fringe, and its switches are the new channel switches' 4u/8u, as in `benches/core.sp`. `benches/stab.sp` and `benches/trim_dac.sp` carried the same 4 pF loads and were changed with the cells.

## The logic bench's plant

In calibration the model's plant now draws each channel's INT1 noise into V1 from `noise1`. The logic bench builds its cases' plant from ideal channel numbers (`benches/logic.py`, `plant_params`), which had no `noise1`, so CI on a1cf7f3 stopped the search testbench after 0 of 39 cases with a KeyError, and the two logic faults could catch nothing. The cases now give their ramp noise as zero for every channel (their decision noise is the comparator's alone), and the plant stops with a clear error when a channel has none. `tests/test_logic_bench.py` runs calibration frames on the cases' plant, and `tests/test_model_blocks.py` checks the refusal and each channel's own draw.
