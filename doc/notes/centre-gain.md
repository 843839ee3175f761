# Centre gain lost in this cut

The step bench on this cut reads every channel about 0.5 to 0.7 dB low at its nominal centre and 6% wide (0.596 dB worst at tt, 0.686 dB at fast), against 0.096 dB in the first cut, and channel A's centre 3 to 4% high. A loss of gain with a matching gain of bandwidth is what more damping does: the centre gain goes as k1/k4 and the bandwidth as k4, so an effective k4 about 7% high fits both.

Candidates that this cut brought in are the extracted integrator core (8 fF from out to x in each amplifier, which is reset by the clamp every slot and so acts as a damping term of 0.002 a frame, and the plates' guard tracks), the doubled C3 and C4 calibration gate on their shared source node, and the control path's new polarity. None of them has been simulated alone yet, so the cause is not known. The next run to make is the step bench with the schematic core (`signoff sim --schematic`), which separates the layout from the circuit changes. The rows `function_typ` and `step_centre` stand in `signoff/pending` until then; `function` (1 dB at every corner) and `step_bandwidth` (10%) are still met at tt and fast.
