"""Post script of the spiral bench: Q and L at 2.4 GHz from the one-port impedance."""
import os
import sys

import numpy as np
import skrf

FREQUENCY_HZ = 2.4e9


class BenchError(RuntimeError):
    """The bench's output cannot be read."""


def read_impedance(path):
    """Read ngspice wrdata columns: frequency, real part, frequency, imaginary part."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise BenchError(f"{path} holds no data")
    values = []
    for number, row in enumerate(rows, 1):
        if len(row) != 4:
            raise BenchError(f"{path}:{number}: expected 4 columns, got {len(row)}")
        try:
            values.append([float(item) for item in row])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {' '.join(row)}") from None
    data = np.array(values)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise BenchError(f"{path}: the real and imaginary columns are on different frequencies")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: the impedance is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 3]


def one_port(frequency, impedance):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z0=50)
    network.z = impedance.reshape(-1, 1, 1)
    return network


def q_and_l(frequency, impedance, at=FREQUENCY_HZ):
    """Q as Im/Re of the input impedance, and L as Im/omega, at one frequency inside the sweep."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at / 1e9:g} GHz is outside the sweep")
    raw = np.interp(at, frequency, impedance.real)
    if raw <= 0:
        raise BenchError(f"the input resistance at {at / 1e9:g} GHz is not positive ({raw:g} ohm)")
    network = one_port(frequency, impedance)
    z = network.z[:, 0, 0]
    real = np.interp(at, frequency, z.real)
    imaginary = np.interp(at, frequency, z.imag)
    return imaginary / real, imaginary / (2 * np.pi * at)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, impedance = read_impedance(os.path.join(folder, "zin.txt"))
        quality, inductance = q_and_l(frequency, impedance)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"q_2g4 = {quality:.4f}")
    print(f"l_nh = {inductance * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
