"""Writes the model fit's test cases, each with a known answer, in the formats that the fit benches write."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def rail_ac():
    # 12 uA/V at DC, a 20 ns step term of 150 uA/V and a pair at 50 MHz, 100 Hz to 10 GHz as benches/rail_ac.sp sweeps
    frequency = np.logspace(2, 10, 161)
    s = 2j * np.pi * frequency
    tau = 20e-9
    pair = complex(-2 * np.pi * 20e6, 2 * np.pi * 50e6)
    residue = complex(3e3, -1e3) * 1e-3
    shape = residue * s / (pair * (s - pair)) + residue.conjugate() * s / (pair.conjugate() * (s - pair.conjugate()))
    response = 12e-6 + 150e-6 * s * tau / (1 + s * tau) + shape
    rows = ["frequency pair_re pair_im"] + [f"{f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    (HERE / "rail_ac.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    rail_ac()
