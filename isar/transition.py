"""Decision transitions and offsets."""

LSB_UA = 0.25
MID_SCALE_UA = 32.000


class TransitionError(ValueError):
    pass


def first_flip(inputs_ua, decisions):
    """Input at which a rising ramp first turns the decision from 0 to 1, halfway between the two strobes."""
    if len(inputs_ua) != len(decisions):
        raise TransitionError(f"{len(inputs_ua)} inputs but {len(decisions)} decisions")
    if len(inputs_ua) < 2:
        raise TransitionError("a ramp needs at least two strobes")
    if any(later <= earlier for earlier, later in zip(inputs_ua, inputs_ua[1:])):
        raise TransitionError("the inputs of a ramp must rise strictly")
    if any(one not in (0, 1) for one in decisions):
        raise TransitionError("a decision is 0 or 1")
    if decisions[0] != 0:
        raise TransitionError(f"the decision is already 1 at {inputs_ua[0]:.4f} uA, below the transition")
    for index in range(1, len(decisions)):
        if decisions[index] == 1:
            return 0.5 * (inputs_ua[index - 1] + inputs_ua[index])
    raise TransitionError(f"the decision never turns to 1 up to {inputs_ua[-1]:.4f} uA")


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
