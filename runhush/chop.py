"""Estimated input noise of the chopped OTA from its .noise spectrum in state A.

A square-wave chopper at fc moves the density at n fc -+ f to f with the weight (2 / (n pi))^2 for
every odd n, so the flicker noise leaves the band and the white floor stays. The toggle charge,
kT Cg frozen on the pair's gate that moves from INP to INN, lands on Cf once a toggle, which .noise
can't see; it is added as the white density of that sequence at the input.
"""

import argparse
import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CS = 4e-12
CHOP_FREQUENCY = 500e3
TOGGLE_RATE = 1e6
REPORT_FREQUENCIES = (10.0, 1e3)
CURVE = [10 ** (1 + k / 20) for k in range(81)]
SPECTRUM = "chop_noise_spectrum.dat"
GATE = "chop_gate.dat"
ESTIMATE = "chop_noise_estimate.dat"


class ChopError(Exception):
    pass


def read_columns(path, columns):
    """Rows of numbers from an ngspice wrdata file, every value finite."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ChopError(f"{path}, line {number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) < columns or not all(math.isfinite(value) for value in values):
            raise ChopError(f"{path}, line {number}: expected {columns} finite numbers: {line.strip()!r}")
        rows.append(values[:columns])
    if not rows:
        raise ChopError(f"{path} holds no rows")
    return rows


def read_spectrum(path):
    rows = read_columns(path, 2)
    frequencies = [row[0] for row in rows]
    densities = [row[1] for row in rows]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise ChopError(f"{path}: the frequencies must be positive and rising")
    if any(value <= 0 for value in densities):
        raise ChopError(f"{path}: every density must be positive")
    return frequencies, densities


def density_at(frequencies, densities, frequency):
    """The density at a frequency inside the spectrum, straight between points on log scales."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ChopError(f"{frequency:g} Hz lies outside the spectrum ({frequencies[0]:g} to {frequencies[-1]:g} Hz)")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index]:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(densities[index - 1]) + share * math.log(densities[index] / densities[index - 1]))
    return densities[-1]


def folded(frequencies, densities, frequency, chop=CHOP_FREQUENCY):
    """Density at a frequency after the chopper, from the unchopped one-sided density.

    Harmonics whose images lie past the spectrum's end are taken at its last density.
    """
    if frequency <= 0 or frequency >= chop / 2:
        raise ChopError(f"the folded density is defined from 0 to half the chopper frequency, not at {frequency:g} Hz")
    power, weights = 0.0, 0.0
    harmonic = 1
    while harmonic * chop + frequency <= frequencies[-1]:
        weight = (2 / (harmonic * math.pi)) ** 2
        for image in (harmonic * chop - frequency, harmonic * chop + frequency):
            power += weight * density_at(frequencies, densities, image) ** 2
        weights += 2 * weight
        harmonic += 2
    power += max(0.0, 1 - weights) * densities[-1] ** 2
    return math.sqrt(power)


def toggle_noise(gate_capacitance, temperature, cs=CS, rate=TOGGLE_RATE):
    """The toggle charge at the input: rms a toggle and the white density of the sequence."""
    if gate_capacitance <= 0 or temperature <= 0 or cs <= 0 or rate <= 0:
        raise ChopError("the gate capacitance, temperature, Cs and toggle rate must be positive")
    rms = math.sqrt(BOLTZMANN * temperature * gate_capacitance) / cs
    return rms, math.sqrt(2 * rms ** 2 / rate)


def estimate(frequencies, densities, gate_capacitance, temperature):
    rms, toggle = toggle_noise(gate_capacitance, temperature)
    figures = {"cg_pf": gate_capacitance * 1e12, "toggle_uv": rms * 1e6, "vn_toggle_nv": toggle * 1e9}
    for frequency in REPORT_FREQUENCIES:
        label = f"{frequency:g}".replace("1000", "1k")
        chopped = folded(frequencies, densities, frequency)
        figures[f"vn_folded_{label}_nv"] = chopped * 1e9
        figures[f"vn_unchopped_{label}_nv"] = density_at(frequencies, densities, frequency) * 1e9
        figures[f"vn_{label}_nv"] = math.hypot(chopped, toggle) * 1e9
    curve = [(frequency, density_at(frequencies, densities, frequency),
              math.hypot(folded(frequencies, densities, frequency), toggle)) for frequency in CURVE]
    return figures, curve


def main(argv=None):
    parser = argparse.ArgumentParser(prog="runhush.chop", description="estimated input noise of the chopped OTA")
    parser.add_argument("folder", nargs="?", help="run folder of the chop_noise bench (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or "")
        if not str(folder) or not folder.is_dir():
            raise ChopError("no run folder: give one, or run as the bench's post script with SIGNOFF_DIR set")
        temperature = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise ChopError("no temperature: give --temp, or run with SIGNOFF_TEMP set")
        frequencies, densities = read_spectrum(folder / SPECTRUM)
        gate = read_columns(folder / GATE, 1)[-1][0] * 1e-12
        figures, curve = estimate(frequencies, densities, gate, float(temperature) + 273.15)
    except (ChopError, OSError, ValueError) as error:
        print(f"chop: error: {error}", file=sys.stderr)
        return 1

    (folder / ESTIMATE).write_text("".join(f"{f:.6g} {unchopped:.6g} {chopped:.6g}\n" for f, unchopped, chopped in curve))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
