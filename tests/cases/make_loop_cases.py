"""Writes loop_two_stage.dat and loop_truncated.dat, in the loop bench's wrdata layout."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# gain 200 and a 5 kHz pole put f_u near 1 MHz, so the output pole at 3 MHz
# and the zero at 15 MHz sit near 3 and 15 times f_u
frequency = np.logspace(1, 8, 141)
s = 2j * np.pi * frequency
f_u = 1e6
loop = 200 * (1 + s / (2 * np.pi * 15 * f_u)) / (
    (1 + s / (2 * np.pi * 5e3)) * (1 + s / (2 * np.pi * 3 * f_u)) * (1 + s / (2 * np.pi * 60e6)))
magnitude = np.abs(loop)
index = np.flatnonzero(magnitude < 1)[0]

lines = [f" {f:.10e}  {value.real:.10e} {value.imag:.10e} " for f, value in zip(frequency, loop)]
(HERE / "loop_two_stage.dat").write_text("\n".join(lines) + "\n")
(HERE / "loop_truncated.dat").write_text("\n".join(lines[:index - 3]) + "\n")
