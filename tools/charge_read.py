"""First integrator's charge per frame in normal operation"""

import numpy as np

STEP_V = 1e-3

# Largest misfit of the C3 term on the difference, as a share of V1's largest change a frame.
# V1 paired with the VO of another frame misfits by 7 to 8%.
MISFIT_LIMIT = 0.02


class ChargeError(ValueError):
    pass


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ChargeError(f"{name}: at least eight samples needed")
    if not np.all(np.isfinite(values)):
        raise ChargeError(f"{name}: samples are not all finite")
    return values


def check_order(p1_ends, p2_ends):
    """Refuse V1 and VO samples that do not pair up as P1 then P2 of one frame."""
    p1_ends = np.asarray(p1_ends, dtype=float)
    p2_ends = np.asarray(p2_ends, dtype=float)
    if p1_ends.shape != p2_ends.shape or p1_ends.ndim != 1:
        raise ChargeError("P1 and P2 sample instants differ in number")
    if np.any(p2_ends <= p1_ends) or np.any(p2_ends[:-1] >= p1_ends[1:]):
        raise ChargeError("each V1 sample must fall between the VO samples of the frame before and its own")


def fit_k3(v1, vo, first):
    """C3's share of CI from the difference of two step runs.

    With no input into INT1, V1[n] - V1[n-1] = -k3 VO[n-1] on the difference, whatever
    charge every frame adds, since that charge is alike in both runs.
    """
    v1 = _series(v1, "V1")
    vo = _series(vo, "VO")
    if v1.size != vo.size or not 1 <= first < v1.size - 4:
        raise ChargeError("V1 and VO must be of equal length, with four frames after the first")
    change = v1[first:] - v1[first - 1:-1]
    held = vo[first - 1:-1]
    if np.max(np.abs(held)) < 1e-3:
        raise ChargeError("VO does not move on the difference, so C3's share cannot be read")
    k3 = -float(np.dot(change, held) / np.dot(held, held))
    misfit = float(np.max(np.abs(change + k3 * held)) / np.max(np.abs(change)))
    if misfit > MISFIT_LIMIT:
        raise ChargeError(f"V1's change misfits the C3 term by {100 * misfit:.1f}% of its largest change; "
                          "are V1 and VO paired by frame?")
    return k3, misfit


def int1_charge(v1, vo, k3, first, signal):
    """INT1's charge a frame with no signal, and its even-order part, from two step runs.

    v1 and vo are the half-sums of V1 at the end of P1 and VO at the end of P2 of each frame,
    both less VAG; signal is the half-difference of VO. Each frame's charge is V1's change less
    the C3 term, and is fitted as q0 + beta s^2, where s is the signal that C3 held, because the
    switches' charge moves with the level that they sample. Returns q0 in volts of V1 a frame,
    beta in volts a frame per V^2, and the largest misfit of one frame.
    """
    v1 = _series(v1, "V1")
    vo = _series(vo, "VO")
    signal = _series(signal, "signal")
    if not v1.size == vo.size == signal.size or not 1 <= first < v1.size - 4:
        raise ChargeError("V1, VO and the signal must be of equal length, with four frames after the first")
    charge = v1[first:] - v1[first - 1:-1] + k3 * vo[first - 1:-1]
    square = signal[first - 1:-1] ** 2
    rows = np.column_stack([np.ones_like(square), square])
    (q0, beta), _, rank, _ = np.linalg.lstsq(rows, charge, rcond=None)
    if rank < 2:
        raise ChargeError("the signal does not move, so the charge with no signal cannot be read")
    return float(q0), float(beta), float(np.max(np.abs(charge - rows @ (q0, beta))))


def even_order(common, difference, c1, c0, first):
    """Even-order coefficient of the output, per volt, from the half-sum of two step runs.

    A constant charge and the free response of the poles leave a constant residue of the
    recurrence on the half-sum. What is left follows the square of the half-difference, which
    an even-order term of the output stage puts there; it is fitted and returned, not folded
    into the charge.
    """
    common = _series(common, "half-sum")
    difference = _series(difference, "half-difference")
    if common.size != difference.size or not 2 <= first < common.size - 4:
        raise ChargeError("half-sum and half-difference must be of equal length, with four frames after the first")
    square = difference ** 2

    def residue(y):
        return y[first:] + c1 * y[first - 1:-1] + c0 * y[first - 2:-2]

    rows = np.column_stack([np.ones(common.size - first), residue(square)])
    solution, _, rank, _ = np.linalg.lstsq(rows, residue(common), rcond=None)
    if rank < 2:
        raise ChargeError("the step does not determine an even-order term")
    return float(solution[1])
