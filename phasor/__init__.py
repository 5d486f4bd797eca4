from phasor.constellation import Constellation, wrap_degrees
from phasor.decode import LEVELS, off_words, requested_phase
from phasor.stability import mu_edwards_sinsky
from phasor.touchstone import TouchstoneError, read_state, read_states, write_touchstone

__all__ = [
    "Constellation",
    "LEVELS",
    "TouchstoneError",
    "mu_edwards_sinsky",
    "off_words",
    "read_state",
    "read_states",
    "requested_phase",
    "wrap_degrees",
    "write_touchstone",
]
