from pathlib import Path

import numpy as np

from phasor.touchstone import write_touchstone

HERE = Path(__file__).resolve().parent
FREQUENCY = np.arange(70e9, 90e9 + 1, 0.5e9)


def state_file(folder, state, s21, s11):
    s = np.zeros((FREQUENCY.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.1
    write_touchstone(folder / f"state_{state:02d}.s2p", FREQUENCY, s, "written by tests/cases/make_cases.py")


def alternating():
    folder = HERE / "alternating"
    folder.mkdir(exist_ok=True)
    for state in range(16):
        error = 4.0 if state % 2 else -4.0
        gain_db = 1.0 if state % 2 else -1.0
        phase = np.deg2rad(22.5 * state + (error if state else 0.0) - 40.0)
        s21 = 10 ** (gain_db / 20) * np.exp(1j * phase) * np.ones(FREQUENCY.size)
        state_file(folder, state, s21, 0.2 * np.ones(FREQUENCY.size))


def reversed_order():
    folder = HERE / "reversed"
    folder.mkdir(exist_ok=True)
    for state in range(16):
        phase = np.deg2rad(-22.5 * state)
        state_file(folder, state, np.exp(1j * phase) * np.ones(FREQUENCY.size), 0.2 * np.ones(FREQUENCY.size))


def truncated():
    text = (HERE / "alternating" / "state_03.s2p").read_text().splitlines()
    cut = text[:20] + [text[20][: len(text[20]) // 2]]
    (HERE / "truncated.s2p").write_text("\n".join(cut) + "\n")
    (HERE / "short.s2p").write_text("\n".join(text[:20]) + "\n")


if __name__ == "__main__":
    alternating()
    reversed_order()
    truncated()
