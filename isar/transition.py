"""Decision transitions and offsets."""

LSB_UA = 0.25
MID_SCALE_UA = 32.000


class TransitionError(ValueError):
    pass


def bisect_transition(decide, low_ua, high_ua, resolution_ua):
    """Input at which a rising decision turns from 0 to 1, by successive approximation of the input.

    decide(level_ua) returns the decision at one input. Both ends of the window are decided first, so that a
    transition outside it fails instead of ending at an edge. The result is the middle of the last bracket,
    which is at most resolution_ua wide.
    """
    if not high_ua > low_ua:
        raise TransitionError(f"the window {low_ua:.6f} to {high_ua:.6f} uA is empty")
    if not resolution_ua > 0:
        raise TransitionError(f"the resolution must be positive, not {resolution_ua}")

    def decision(level_ua):
        one = decide(level_ua)
        if one not in (0, 1):
            raise TransitionError(f"a decision is 0 or 1, not {one!r}")
        return one

    if decision(low_ua) != 0:
        raise TransitionError(f"the decision is already 1 at {low_ua:.4f} uA, below the transition")
    if decision(high_ua) != 1:
        raise TransitionError(f"the decision never turns to 1 up to {high_ua:.4f} uA")
    while high_ua - low_ua > resolution_ua:
        middle = 0.5 * (low_ua + high_ua)
        if decision(middle):
            high_ua = middle
        else:
            low_ua = middle
    return 0.5 * (low_ua + high_ua)


def offset_na(transition_ua, target_ua=MID_SCALE_UA):
    """Signed input-referred offset: the transition less its ideal value."""
    return (transition_ua - target_ua) * 1000.0


def worst_by_magnitude(values):
    """The value of largest magnitude, sign kept; a tie keeps the first."""
    values = list(values)
    if not values:
        raise TransitionError("no values to take the worst of")
    return max(values, key=abs)


def ideal_code(current_ua):
    """Truncating transfer: code = floor(Iin / LSB), limited to 0 and 255."""
    return max(0, min(255, int(current_ua // LSB_UA)))


def code_from_bits(levels, threshold):
    """A code from bit voltages, MSB first."""
    code = 0
    for level in levels:
        code = 2 * code + (level > threshold)
    return code
