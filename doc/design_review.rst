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
     - ``comparator`` block bench with a 10-sample mismatch run (``make comparator``);
       ``cal_pass`` runs outside CI and the model's calibration rows are pending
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
     - ``cal_pass`` (outside CI, ``make cal_pass``); the planted fault that swaps a DAC's sign is
       pending
   * - 7
     - The whole circuit was about three times the size of the speed probe, so CI would take one
       to two and a half hours.
     - high
     - Shared level shifters, switch edges on a few common instants, the clock inside the logic
       simulation, shorter runs.
     - measured on ``step``: about 9 s of CPU per simulated microsecond for 770 MOS devices;
       ``cal_pass`` (35 minutes a sample) runs outside CI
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
     - ``cal_pass`` leaves +0.75 and -0.75 steps in two passes of one run and needs all eight
       answers right; it runs outside CI (``make cal_pass``), so its rows stay pending. All eight
       were right at tt and slow, seven at fast (see ``doc/notes/cal-pass-fast.md``)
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
