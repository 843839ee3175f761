Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. The
table keeps each finding with its failing case, its severity, the fix, and the test or run that
covers it. A run named as "pending" is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both cross branches sampled against a clamped virtual ground, so the loop had positive
       feedback. Channel D's denominator had a root at 1.30 and a 1 mV residue reached 1 V in 26
       frames.
     - high
     - C3i is a flip hold. Its top plate samples VO against VAG in P2 and flips onto X1 in P1,
       which makes it the one inverting branch. OTA1's offset enters as a constant that
       calibration removes.
     - ``step`` on transistors (rows ``function_typ``, ``function``, ``step_centre``); the
       model's impulse response is pending
   * - 2
     - With k2 = k3, V1 of channel A reached 1.44 times the input at its lower band edge, which
       clips INT1 at ss, -40 C and 3.0 V for a 2 Vpp input.
     - medium
     - k2 and k3 are split per channel so that V1 stays under 0.9 of the input from the lower
       band edge up.
     - pending: model sweep of V1 over frequency, and the ``thd`` row
   * - 3
     - Memory across the CDS clamp reaches B's output with a gain of 19 at 1 kHz, so the
       crosstalk row failed at about -51 dB with 0.05% settling as the only target.
     - high
     - Clamp residue at release at most 1e-4 of the swing, and each DAC joins X1 only in its own
       slot through its own switch.
     - ``settle`` prints the memory into INT1 and INT2 (rows ``memory_int1``,
       ``memory_int2``); the model's ``crosstalk`` row is pending
   * - 4
     - Single-ended auto-zero and a 30 dB preamp could not resolve channel A's one-step residual
       of 0.25 mV.
     - high
     - Differential auto-zero pairs with a twin on VAG, two preamp stages with output offset
       storage and at least 60 dB before the latch, and a half-unit DAC cap so the search rounds.
     - ``comparator`` bench through the chip's sense path, rows ``comparator_reads`` and
       ``comparator_reads_mismatch`` (10 samples) in CI; ``cal_pass`` in CI; the model's
       calibration rows are pending
   * - 5
     - The shared preamp input kept 4.4 mV of channel A's read at the +15 mV edge and flipped
       B's read at -2.5 mV.
     - high
     - The preamp inputs are shorted before every channel read.
     - ``comparator`` bench case: previous channel on a 15-step ramp, next at -2.5 steps
   * - 6
     - ``cal_pass`` as first planned could not make a one-step residual, and its fixed sign
       pattern passed with a DAC sign wired backwards.
     - medium
     - Codes of sign(r) x ceil(abs(r)) steps, one further where less than half a step would be
       left, and the left residual printed per channel.
     - ``cal_pass`` in CI, which judges every read against V1's own change; the planted fault
       that swaps a DAC's sign comes with the model and is pending
   * - 7
     - The whole circuit was about three times the size of the speed probe, so CI would take one
       to two and a half hours.
     - high
     - Shared level shifters, switch edges on a few common instants, the clock inside the logic
       simulation, shorter runs.
     - the README's cost figures, measured with ngspice's ``rusage all`` in every whole-circuit
       run; ``cal_pass`` runs on the INT1 half in CI
   * - 8
     - At a 1 ms supply ramp the start-up row measured line regulation of a beta multiplier with
       8%/V.
     - medium
     - The figure runs from the end of the ramp, and the bias has cascoded mirrors.
     - ``startup`` prints the line sensitivity beside the settle time
   * - 9
     - Noise at channel D's centre failed at the fast corner with permanent DACs on X1 and an OTA
       with no bandwidth ceiling.
     - high
     - Noise budgeted at the fast corner, DACs off X1 when idle, OTA bandwidth 6 to 9 MHz.
     - pending: the model's ``noise`` row at every corner

Second review
-------------

A second reading of the plan and the specification found four more cases. None was simulated by
the reviewers.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - With the half unit set in the sign pass, a residual of +3.45 steps ends at a trim of 2.5
       steps and leaves 0.95 mV. The search truncates, and channel A's budget becomes 2.03 mV at
       3 sigma.
     - high
     - The logic keeps the half unit off during all five passes and sets it after the last
       magnitude decision.
     - ``rtl/blume_logic.sv`` sets the half unit with the last decision; not simulated yet, the
       logic bench and the model's ``cal_offset`` rows are pending
   * - 11
     - All channels share OTA1's offset, so their residuals usually have one sign, and a latch
       stuck at that answer passes ``cal_pass``.
     - medium
     - Leave 0.5 to 1 step of either sign on each channel with the half unit, and run a second
       pass of the opposite polarity; both answers must be right.
     - ``cal_pass`` leaves about +0.75 and -0.75 steps in two parallel runs and needs all eight
       answers right, each judged against V1's own change; rows ``cal_sign`` and
       ``cal_sign_mismatch`` in CI
   * - 12
     - With C2A and C2B swapped, A's centre moves to 1.10 kHz and B's to 1.36 kHz, yet the gain
       error at the nominal centres is only 0.08 and 0.13 dB.
     - high
     - ``step`` fits each channel's centre and bandwidth and compares them with the
       specification's values.
     - rows ``step_centre`` (3%) and ``step_bandwidth`` (10%); ``tests/test_hz_fit.py`` plants
       the swap
   * - 13
     - Memory at the first targets gives -59.2 dB through INT1 and -55.2 dB through INT2, which
       add in phase to -50.9 dB against the -55 dB limit.
     - high
     - Memory targets of -91 dB into INT1 and -85 dB into INT2.
     - ``settle`` (rows ``memory_int1``, ``memory_int2``) before the core is drawn; on the
       schematic both stay below -120 dB at every corner

Review of the first cut
-----------------------

The first cut that landed was read as a design review, every cell, the logic, every bench and
its logs, with a rerun of ``cal_pass`` at the fast corner with V1 saved.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - ``settle`` could not fail: the final value was the waveform at the end of a normal phase
       and the band was searched only up to it, INT2's figure was C3's sampling kick, the step
       arrived as 0.90 V at the fast corner unchecked, and both chips shared their board.
     - high
     - Phases held for 3 us, the error read at 1 us and the last exit from the band measured
       against the held value, INT2's window closed before C3 samples, the step checked to
       1 V +/- 1%, each chip on its own board.
     - ``settle`` with ``tools/settling.py`` and ``tests/test_settling.py`` (a slow synthetic
       pole reads over 1 us); ``core`` on the extracted core
   * - 15
     - ``cal_pass`` judged each read against a prediction from nominal k3 and a two-frame ramp
       that averaged in a one-time step of about -110 uV, so channel A read -8.78 steps where
       its slope gave -6.92.
     - high
     - Residual and DAC step from V1's steady slope without the frame after the auto-zero
       frame; each read judged against V1's own change in the same run, and a left residual
       outside 0.25 to 1.25 steps fails the bench.
     - ``cal_pass`` in CI at every corner and in its 5 samples; ``tests/test_cal_read.py``
   * - 16
     - ``cal_pass`` ran outside CI on the whole circuit at 35 to 45 minutes a sample.
     - high
     - The INT1 half, the two polarities in parallel runs, rows in ``signoff/blume.toml``.
     - CI
   * - 17
     - C3 sampled VO through a 2u/4u gate in normal operation and VAG through a 1u/2u gate in
       calibration, so the calibrated code could leave a different offset in normal operation.
     - high
     - Both gates 2u/4u; each channel's output offset in normal operation at zero trim is fitted
       from the sum of the rising and falling step runs and printed beside the calibration-mode
       residual.
     - ``step`` prints ``charge_X_steps`` (read from V1 since row 25), ``cal_pass`` prints
       ``residual_X_steps``; the model's ``cal_offset`` rows, met in CI
   * - 18
     - With all logic outputs low every switch was open and both amplifiers open loop, so the
       whole circuit had no operating point and runs restarted from initial conditions.
     - high
     - Active-low reset, clamps and preamp reset; DAC tops reset to VAG; comparator inputs held
       at VAG and its selects open outside calibration.
     - every whole-circuit bench prints ``attempts``; the operating point converges at every
       corner
   * - 19
     - The comparator bench fed no row and drove V1 and the VAG twin from stiff sources.
     - medium
     - The bench drives the chip's sense path (its own gates) and feeds rows of its own.
     - ``comparator_reads``, ``comparator_reads_mismatch``
   * - 20
     - The whole circuit cost 7.5 to 9 s of CPU per simulated microsecond, too much for the
       transistor evidence owed within CI's budget.
     - high
     - One shared trim bus (15 level shifters and 15 inverters fewer), the comparator still in
       normal operation, the extracted fingers merged. Restoring SPICE's truncation tolerance
       (``xtrtol=7``) halved the time points but moved the step's gain by 0.5 dB, so it was given
       up, and the target of 4 s a microsecond is not met. Trapezoidal integration, a 60 ns
       maximum step, Gear of order 3, ``xtrtol=2``, 4 ns logic edges and a looser charge
       tolerance were tried and given up: each saved little or moved the calibration residuals
       (``doc/notes/charge-tolerance.md``).
     - the README's cost table; the budget of 240 CPU minutes for CI is not met
   * - 21
     - Each read switch opened with P1, ahead of INT1's early switch, and left a one-time step
       of about -113 uV on V1 after every read frame.
     - high
     - Every read ends a clock before INT1's channel switches open.
     - ``cal_pass`` prints V1's one-time step after each auto-zero and decision frame

Review of the changed plan
--------------------------

The changes above (safe all-low state, shared trim bus, read timing, C3's calibration gate and
the simulation settings) were given, with the specification only, to a reviewer who had no
part in them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - An absolute current tolerance of 1e-10 A lets 94 aC of error through a 937.5 ns P1, 23 uV
       a frame on channel A's CI against a one-step ramp of 31.9 uV a frame.
     - medium
     - The whole-circuit benches keep ngspice's default abstol of 1e-12 A.
     - ``tools/wholechip.py`` options
   * - 23
     - The INT1 half replaces INT2 by 10 kohm to VAG at C3's source node, and leaves out OTA2's
       and the INT2 branches' currents on the bias and VAG during a decision of about 30 uV.
     - medium
     - Not changed. In calibration C3 samples VAG through its calibration gate, so no signal of
       INT2 reaches INT1, and the bench's supplies are ideal. The whole circuit's pass at tt
       read every residual within 0.04 step of the INT1 half's, each one-time step within
       1 uV, and all 8 signs right (``doc/notes/int1-half-check.md``).
     - ``make whole_pass`` once, outside CI, beside ``cal_pass`` of CI's run at tt
   * - 24
     - All-low is safe only with the 1.2 V supply up: with 3.3 V up first, each cross-coupled
       level shifter keeps whatever state it powers up in, so a clamp can start open while two
       channel switches start closed.
     - low
     - A 3.3 V power-on hold (``cells/por.sp``) forces the reset and both clamp shifters to
       their safe state while the logic supply is low, so both amplifiers are in feedback
       whatever state the other shifters start in (``doc/notes/power-up-late-logic.md``).
     - ``powerup`` at tt, slow and fast with 1 us and 1 ms ramps: the 1.2 V supply 10 us late,
       a release, then a failure of the logic supply

The reviewer found these sound: the shared bus's charge argument for a negative code on A
followed by a positive one on B and for a code change, the reset release sequence, the read
and select timing against the auto-zero sample, C3's gate change, and that the settings do not
hide the 0.1% settling figure. The reviewer noted that ``reltol=1e-3`` gives a Newton tolerance
of 2.5 mV at 2.5 V; the whole-circuit benches keep it, and ``settle`` and ``core`` run at
``reltol=1e-4``.

Review of the corners and the drawn core
----------------------------------------

The landing that closed the corners and drew the integrator core was read as a design review,
with the whole circuit run in normal operation at zero input and ``cal_pass`` run at the fast
corner in mismatch outside the project. Rows 25 to 31 are its findings 18 to 24 in the same
order.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - ``step`` printed a normal-mode output offset from the constant term of a fit that
       assumed the state at the reset release. INT2's constant charge switches on at the
       release, and on the ideal recurrence 32 uV a frame of it read +0.76 mV on channel A, the
       difference that the results called a mode difference of up to 1.1 mV.
     - high
     - ``step`` reads INT1's charge a frame from V1 and VO directly: V1's change less the C3
       term, with C3's share fitted on the difference of the two runs. The charge is fitted as
       a constant plus a term in the square of the level that C3 held, since the switches'
       charge moves with that level, and the constant is printed as ``charge_X_steps``. The
       output's even-order term is fitted on the half-sum and printed apart.
     - ``tests/test_charge_read.py`` on the ideal recurrence (INT1 charge alone read exactly,
       INT2 charge alone read as none, an even-order output term and a square charge term
       reported and not absorbed, V1 paired with another frame's VO refused); ``step`` beside
       ``cal_pass`` and the model (row ``charge_agreement``, met at tt and slow, missed at
       fast by 0.08 step and listed in ``signoff/pending``)
   * - 26
     - ``step`` and ``cal_pass`` start two ngspice runs in one folder, and each rewrote
       ``.spiceinit`` as it started. One run of a mismatch sample at the fast corner read the
       file half written, loaded no OSDI model and failed the bench.
     - high
     - ``.spiceinit`` is written once for each folder before any run in it starts, by rename,
       and left alone when it holds the same text.
     - ``tests/test_parallel_runs.py`` starts four runs at once in one folder and checks that
       each one loaded the models and drew current
   * - 27
     - At ff, 3.0 V and 85 C the comparator's offset referred to V1 is 99 uV against the plan's
       30 uV, and CI's corners do not hold that point.
     - medium
     - Cause found (``doc/notes/comparator-hot.md``): the reset legs return to the VAG twin,
       whose gated path also drives the n-side held plates. Returning them to VAG read -1.0 uV
       but stopped one model run in CI, so it is not taken in yet.
     - row ``comparator_offset_hot_low`` in CI, pending while missed
   * - 28
     - CI costs 385 CPU minutes and 55 minutes on 8 cores against the aim of 30 minutes, before
       the model, the logic bench and the flow.
     - high
     - A mismatch sample of ``cal_pass`` runs one pass with the signs split between the
       channel pairs (``doc/notes/simulation-cost.md``); the cost stands in
       ``signoff/pending`` (``ci-cpu-budget``).
     - a later change, with CI's CPU minutes from ``times`` in the README
   * - 29
     - The extracted core shows 0.000 fF between any two channels' plates, the extractor's halo
       behind the shields rather than a measured value.
     - low
     - The model takes the larger of the extracted coupling and a floor estimated from the
       geometry (``model/coupling_floor.py``): the fringe between facing top plates over the
       grounded shield, from the layout script's spacing and the kit's stack, 0.17 fF. The
       model bench says which it used.
     - the model's ``crosstalk`` rows
   * - 30
     - A whole-circuit run was refused after 100 time reversals whatever its length, so a
       34-frame run and every run at ff, 3.0 V and 85 C failed although no reversal came near
       half a clock period.
     - medium
     - The count allowed is 16 for each frame that the run spans; the 31.25 ns bound stays.
     - ``tests/test_parallel_runs.py``; every whole-circuit bench
   * - 31
     - Channel A's calibration-mode residual moves by about 22 mV at the output for each volt
       of supply, so a part calibrated at one supply leaves 2 mV after about 90 mV.
     - medium
     - Split by switch group (``doc/notes/supply-offset.md``): the channel switches and the
       clamp nearly cancel, and C3's and the DAC's X1 switches carry -14.4 mV/V. A dummy that
       reads 2.70 mV/V moved channel A's centre past its row, so it is not taken in yet.
     - row ``supply_offset`` of the ``supply_charge`` bench, pending while missed

Review of the model, the logic's flow and the datasheet
-------------------------------------------------------

The landings that built the channel model with the search co-simulated, the logic's testbench,
its flow and the datasheet were read as a design review, with the model run at the fast corner
in five mismatch samples and at ff, 3.0 V and 85 C outside the project, and ``.noise`` of the
second amplifier in its clamp loop on CI's fast-corner deck. Rows 32 to 36 are its findings 25
to 29 in the same order.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - THD was judged at 1 Vpp: the tone's amplitude is its peak, so twice it is the span, and
       the routine scaled that to 1 V. At a true 2 Vpp the worst channel reads about 6 dB
       higher, the even-order term dominating.
     - medium
     - The model scales each channel's output to 2 Vpp peak to peak and checks the level it
       reached.
     - the model's ``thd`` row; ``tests/test_channel_model.py`` (a square term moves THD by
       6 dB and a cubic term by 12 dB when the span doubles; the record spans 2 V)
   * - 33
     - The noise estimate left out OTA2's clamp sample on X2's island and X1's noise that C2
       samples with V1, so the noise row was met for the wrong reason.
     - high
     - The model's noise deck takes both amplifiers' two CDS samples (integrating, and clamped
       in unity gain with the island's capacitors and the pin), X1's noise on V1 with its
       covariance against what CI1 keeps, and X's own island capacitance; the bench prints each
       term a frame and its share of the density.
     - the model's ``noise`` row with the complete estimate; ``tests/test_channel_model.py``
       (terms add on their integrators, correlated charges add as one sequence)
   * - 34
     - The datasheet missed the rows ``supply_offset`` and ``comparator_offset_hot_low``, gave
       the flow rows as worst at tt, and called the crosstalk coupling extracted where the run
       used a floor.
     - medium
     - The datasheet is regenerated from the last green CI run, names each flow row's Liberty
       corner and the coupling used, and states the offset's supply sensitivity.
     - ``make datasheet`` on CI's run
   * - 35
     - The co-simulated decisions saw the comparator's noise but none on the ramp, so the
       search's result near a code boundary was optimistic.
     - medium
     - In calibration the plant draws a seeded INT1 noise sample into V1 every frame, each
       channel's from its own loading (kT/C of its C3 and DAC, OTA1 across its CI and OTA1's
       clamp sample).
     - the model's ``cal_offset`` rows and their mismatch samples
   * - 36
     - The coupling floor assumed the MIM 0.15 um above Metal5 under the shield's TopMetal1,
       so the shield's factor of 1/28 rested on a plate height that the cap_cmim cell does not
       have.
     - medium
     - ``make layout`` measures the plates' coupling in the drawn core (Magic at a 60 um halo,
       whose fringe ends at the shield, and a field solve across the shield with the kit's
       layer heights, ``doc/notes/coupling.md``). The model uses the larger and prints the
       crosstalk with the shields left out beside it.
     - the model's ``crosstalk`` row; ``tests/test_coupling.py``

Review of the noise redesign
----------------------------

Before the cells changed, a reviewer who had no part in the redesign worked its budget and sizes
through with only the specification, the plan and the budget (capacitors scaled by 2.5 to a
10 pF CI, the amplifier's first stage and Miller capacitors doubled, its output stage by 1.5,
channel switches doubled and the clamp switch by 2.5), by hand and with device checks of its own
on the kit's models. Rows 37 to 43 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The budget took X's island as 97 to 194 fF, but the input pair's gate alone is 0.40 pF
       on the first cut and 0.81 pF at 400u/1.2u. With 0.9 pF islands, OTA1's clamp sample
       rises from 14 to 124 uV^2 a frame and OTA2's from 725 to 956, and channel D reads about
       3.27 uV/rtHz at the fast corner, within the 4 uV/rtHz row but short of the 3.2 aim.
     - medium
     - The input pair is 280u/0.8u (28 fingers of the first cut's 10u), which keeps gm/ID near 20
       with a gate near the first cut's, and the sizes are judged on the model bench's own noise
       deck, which reads the island (480 fF at tt): 3.11 uV/rtHz at the fast corner.
     - the model's ``noise`` row
   * - 38
     - The clamp switch grew with CI, so its charge per capacitor is unchanged, while every
       other group's falls by 2.5. A check of the bare gate leaves 18 to 26 mV/V of output
       offset on channel A, about the whole measured sensitivity, so it does not fall with the
       capacitors.
     - medium
     - Not made here: a two-step clamp release (the wide part first, a 2u/4u part a driver tap
       later) changes the timing.
     - row ``supply_offset``, pending
   * - 39
     - Slew is 5.8 V/us at tt, 4.0 at slow and 8.7 at fast, below the plan's 10 V/us block
       target, as on the first cut. It costs about 0.11 us of settling at slow; 10 V/us would
       break the supply-current row.
     - low
     - The settle rows judge the slew's cost; the plan's block target is not the
       specification's.
     - ``settle_int1``, ``settle_int2``, ``core_settle``
   * - 40
     - The supply current meets its row but with 9% to the 0.96 mA target at ff by estimate.
     - low
     - ``idd`` at all three corners before the sizes land.
     - ``supply_current``
   * - 41
     - The channel switches' pole moved toward the integrating loop (13 to 14 MHz at ss, 3.0 V
       and 85 C, 16.5 MHz before), and ``stab`` measures the clamp loops only.
     - low
     - The settle rows time both integrating loops with their real loads, which is where the
       switches' pole would show.
     - ``settle_int1``, ``settle_int2``
   * - 42
     - The ramp's noise on channel A after eight frames is about 55 uV rms at fast, most of the
       plan's 60 uV for the decision, so the offset after trim may reach 1.6 to 1.7 mV.
     - low
     - The model draws each channel's INT1 noise into V1 in calibration and judges
       ``cal_offset`` with it.
     - ``cal_offset``, ``cal_offset_mismatch``
   * - 43
     - The drawn core no longer matches the new sizes until it is redrawn.
     - low
     - The core is redrawn by the same script with each CI as two stacked halves, the
       diagonals and shields kept.
     - ``signoff/integrator.toml`` (DRC, LVS, ``core_settle``)
