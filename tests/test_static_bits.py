import math
import re
from pathlib import Path

import pytest

from phasor.decode import FINE_STATES, STATES, fine_off_words, off_words

BENCHES = Path(__file__).resolve().parent.parent / "benches"
NAMES = [f"{side}{index}" for side in "iq" for index in range(9)]
FUNCTIONS = {"floor": math.floor, "cos": math.cos, "sin": math.sin, "abs": abs}


def expected_bits(state):
    words = off_words(state)
    return [(words[position // 9] >> (position % 9)) & 1 for position in range(18)]


def netlist_bits(state):
    """Each vbit source's level over vlogic, from the .func lines of static_bits.spice."""
    text = (BENCHES / "static_bits.spice").read_text()
    functions = {}
    for name, arguments, body in re.findall(r"^\.func (\w+)\(([^)]*)\) = (.+)$", text, re.M):
        functions[name] = eval(f"lambda {arguments}: {body}", dict(FUNCTIONS, **functions))
    sources = dict(re.findall(r"^vbit_(\w+) \S+ 0 \{vlogic\*(.+)\}$", text, re.M))
    return [int(eval(sources[name], dict(FUNCTIONS, **functions), {"state": state})) for name in NAMES]


def control_bits(state, control="static_bits.control"):
    """Each vbit source's level over vlogic, as a control file alters it."""
    text = (BENCHES / control).read_text().replace("$code", str(state))
    values = {"logic_high": 1}
    bits = {}
    for line in text.splitlines():
        if match := re.match(r"^let (\w+) = (.+)$", line):
            expression = match[2].replace(" gt ", " > ").replace(" lt ", " < ").replace(" ge ", " >= ")
            if match[1] != "logic_high":
                values[match[1]] = eval(expression, dict(FUNCTIONS), values)
        elif match := re.match(r"^alter vbit_(\w+) dc = \$&(\w+)$", line):
            bits[match[1]] = int(values[match[2]])
    return [bits[name] for name in NAMES]


@pytest.mark.parametrize("state", range(STATES))
def test_static_bits_match_the_decode_table(state):
    assert netlist_bits(state) == expected_bits(state)
    assert control_bits(state) == expected_bits(state)


def test_a_changed_bit_is_seen():
    assert expected_bits(1) != expected_bits(0)
    assert control_bits(1) != control_bits(0)


def expected_fine_bits(fine_state):
    words = fine_off_words(fine_state)
    return [(words[position // 9] >> (position % 9)) & 1 for position in range(18)]


@pytest.mark.parametrize("fine_state", range(FINE_STATES))
def test_fine_bits_match_the_fine_decode(fine_state):
    assert control_bits(fine_state, "fine_bits.control") == expected_fine_bits(fine_state)


@pytest.mark.parametrize("state", range(STATES))
def test_even_fine_states_are_the_4_bit_states(state):
    assert control_bits(2 * state, "fine_bits.control") == expected_bits(state)


def test_fine_units_sum_to_the_decode_table():
    weights = (2, 2, 1)
    units = []
    for fine_state in (1, 3, 5, 7, 9):
        bits = expected_fine_bits(fine_state)
        units.append(tuple(sum(weights[group] * ((1 - bits[9 * side + 3 * group]) - (1 - bits[9 * side + 3 * group + 1]))
                               for group in range(3)) for side in range(2)))
    assert units == [(5, 1), (4, 3), (3, 4), (1, 5), (-1, 5)]
