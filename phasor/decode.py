import math

STATES = 16
STEP_DEGREES = 22.5

LEVELS = (
    (3, 0), (3, 1), (2, 2), (1, 3), (0, 3), (-1, 3), (-2, 2), (-3, 1),
    (-3, 0), (-3, -1), (-2, -2), (-1, -3), (0, -3), (1, -3), (2, -2), (3, -1),
)

WEIGHTS = (0.0, 0.4, 0.8, 1.0)


def requested_phase(state):
    return STEP_DEGREES * state


def side_word(level):
    word = 0
    for group in range(3):
        signed = abs(level) > group
        positive_on = signed and level > 0
        negative_on = signed and level < 0
        bits = (0 if positive_on else 1) | (0 if negative_on else 2) | (4 if signed else 0)
        word |= bits << (3 * group)
    return word


def off_words(state):
    """Return (off_i, off_q) as 9-bit integers; bit 0 is a_p and a set bit turns a unit off."""
    level_i, level_q = LEVELS[state]
    return side_word(level_i), side_word(level_q)


def ideal_vector(state):
    level_i, level_q = LEVELS[state]
    sign_i = 1 if level_i >= 0 else -1
    sign_q = 1 if level_q >= 0 else -1
    return complex(sign_i * WEIGHTS[abs(level_i)], sign_q * WEIGHTS[abs(level_q)])


FINE_STATES = 32
FINE_STEP_DEGREES = 11.25
UNITS_PER_SIDE = 5


def fine_units(fine_state):
    """Signed units (I, Q) of 5-bit state {state, fine}; even values are the 4-bit states.

    The nearest integers to 5 cos and 5 sin of 11.25 degrees a state give exactly the decode table:
    (5, 0), (5, 1), (5, 2), (4, 3), (4, 4), (3, 4), (2, 5), (1, 5) in the first quadrant, each later
    quadrant turned by 90 degrees.
    """
    angle = math.radians(FINE_STEP_DEGREES * fine_state)
    return (math.floor(UNITS_PER_SIDE * math.cos(angle) + 0.5),
            math.floor(UNITS_PER_SIDE * math.sin(angle) + 0.5))


def fine_requested_phase(fine_state):
    return FINE_STEP_DEGREES * fine_state


def fine_side_word(units):
    """Groups a (2 units), b (2) and c (1) signed to sum to |units|: c alone 1, a 2, a and c 3, a and b 4."""
    magnitude = abs(units)
    signed_groups = (magnitude >= 2, magnitude >= 4, magnitude % 2 == 1)
    word = 0
    for group, signed in enumerate(signed_groups):
        positive_on = signed and units > 0
        negative_on = signed and units < 0
        bits = (0 if positive_on else 1) | (0 if negative_on else 2) | (4 if signed else 0)
        word |= bits << (3 * group)
    return word


def fine_off_words(fine_state):
    """Return (off_i, off_q) of 5-bit state {state, fine}, as off_words does for the 4-bit state."""
    units_i, units_q = fine_units(fine_state)
    return fine_side_word(units_i), fine_side_word(units_q)


def fine_ideal_vector(fine_state):
    units_i, units_q = fine_units(fine_state)
    return complex(units_i, units_q) / UNITS_PER_SIDE
