"""Calibration pass readings from V1"""

import math

import numpy as np

FRAMES_PER_READ = 8
LEFT_MIN_STEPS = 0.25
LEFT_MAX_STEPS = 1.25


class ReadError(ValueError):
    pass


def _series(values, name, needed):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < needed:
        raise ReadError(f"{name}: {values.size if values.ndim == 1 else 'no'} samples, {needed} needed")
    if not np.all(np.isfinite(values)):
        raise ReadError(f"{name}: samples are not all finite")
    return values


def slope(values, first, last):
    """V1's steady change per frame between two frames of a series."""
    values = _series(values, "V1", last + 1)
    if last <= first:
        raise ReadError("a slope needs two different frames")
    return (values[last] - values[first]) / (last - first)


def ramp_reading(v1, switch_frame, first=1):
    """Residual and DAC step from a ramp whose trim moves by one code at switch_frame.

    v1 holds V1 less VAG at the read instant of each frame, the auto-zero frame first. The
    frame after the auto-zero frame and the frame of the switch carry one-time steps, so each
    slope runs from the frame after them. Returns the slope with no trim and the slope with the
    trim, in volts a frame.
    """
    v1 = _series(v1, "V1", switch_frame + 2)
    if not first < switch_frame - 1:
        raise ReadError("the ramp needs two frames between the auto-zero frame and the switch")
    before = slope(v1, first, switch_frame - 1)
    after = slope(v1, switch_frame, len(v1) - 1)
    return before, after


def dac_step(before, after, trim_steps):
    """V1's change a frame for one trim step, from slopes without and with a trim."""
    if trim_steps == 0:
        raise ReadError("a DAC step needs a non-zero trim")
    step = (after - before) / trim_steps
    if step == 0 or not math.isfinite(step):
        raise ReadError("the trim did not move V1's slope")
    return step


def trim_for(residual, sign, target=0.75):
    """Trim in half steps that leaves about target steps of the given sign."""
    trim = round(2 * (sign * target - residual)) / 2
    if abs(trim) > 15.5:
        raise ReadError(f"residual of {residual:.2f} steps is outside the trim range")
    return trim


def left_residual(v1, az_frame, decision_frame, step):
    """Residual left in steps: V1's change from the auto-zero to the decision, over its frames."""
    v1 = _series(v1, "V1", decision_frame + 1)
    frames = decision_frame - az_frame
    if frames != FRAMES_PER_READ:
        raise ReadError(f"a read spans {FRAMES_PER_READ} frames, not {frames}")
    return (v1[decision_frame] - v1[az_frame]) / (frames * step)


def one_time_step(v1, frame, steady):
    """V1's change over the frame after the given one, less the steady slope."""
    v1 = _series(v1, "V1", frame + 2)
    return v1[frame + 1] - v1[frame] - steady


def check_left(left, sign):
    """Refuse a read whose left residual is outside the band or of the other sign."""
    if not LEFT_MIN_STEPS <= abs(left) <= LEFT_MAX_STEPS:
        raise ReadError(f"left residual {left:+.2f} steps is outside {LEFT_MIN_STEPS} to {LEFT_MAX_STEPS}")
    if (left > 0) != (sign > 0):
        raise ReadError(f"left residual {left:+.2f} steps has the other sign")
