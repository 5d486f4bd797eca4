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
