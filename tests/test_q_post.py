import numpy as np
import pytest

from galena_tank.inductor.q_post import BenchError, q_and_l, read_impedance


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return str(path)


def series_rl(path, inductance, resistance):
    frequency = np.linspace(1e9, 3e9, 41)
    reactance = 2 * np.pi * frequency * inductance
    return write(path, [[f, resistance, f, x] for f, x in zip(frequency, reactance)])


def test_series_rl_by_hand(tmp_path):
    # 3.4 nH with 6 ohm: omega L / R at 2.4 GHz is 8.545
    frequency, impedance = read_impedance(series_rl(tmp_path / "zin.txt", 3.4e-9, 6.0))
    quality, inductance = q_and_l(frequency, impedance)
    assert quality == pytest.approx(2 * np.pi * 2.4e9 * 3.4e-9 / 6.0, rel=1e-6)
    assert inductance == pytest.approx(3.4e-9, rel=1e-6)


def test_capacitive_port_reads_negative_q(tmp_path):
    frequency = np.linspace(1e9, 3e9, 41)
    reactance = -1 / (2 * np.pi * frequency * 1e-12)
    path = write(tmp_path / "zin.txt", [[f, 1.0, f, x] for f, x in zip(frequency, reactance)])
    quality, inductance = q_and_l(*read_impedance(path))
    assert quality < 0 and inductance < 0


def test_missing_file(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        read_impedance(str(tmp_path / "zin.txt"))


def test_empty_file(tmp_path):
    (tmp_path / "zin.txt").write_text("\n")
    with pytest.raises(BenchError, match="no data"):
        read_impedance(str(tmp_path / "zin.txt"))


def test_garbled_number(tmp_path):
    (tmp_path / "zin.txt").write_text("1e9 2.0 1e9 abc\n")
    with pytest.raises(BenchError, match="not a number"):
        read_impedance(str(tmp_path / "zin.txt"))


def test_short_row(tmp_path):
    (tmp_path / "zin.txt").write_text("1e9 2.0 1e9\n")
    with pytest.raises(BenchError, match="expected 4 columns"):
        read_impedance(str(tmp_path / "zin.txt"))


def test_columns_on_other_frequencies(tmp_path):
    path = write(tmp_path / "zin.txt", [[1e9, 1, 1.1e9, 5], [2e9, 1, 2.1e9, 9]])
    with pytest.raises(BenchError, match="different frequencies"):
        read_impedance(path)


def test_nan(tmp_path):
    (tmp_path / "zin.txt").write_text("1e9 nan 1e9 1\n3e9 1 3e9 2\n")
    with pytest.raises(BenchError, match="not finite"):
        read_impedance(str(tmp_path / "zin.txt"))


def test_sweep_misses_frequency(tmp_path):
    path = write(tmp_path / "zin.txt", [[1e9, 1, 1e9, 5], [2e9, 1, 2e9, 9]])
    with pytest.raises(BenchError, match="outside the sweep"):
        q_and_l(*read_impedance(path))


def test_zero_resistance(tmp_path):
    path = write(tmp_path / "zin.txt", [[1e9, 0, 1e9, 5], [3e9, 0, 3e9, 9]])
    with pytest.raises(BenchError, match="not positive"):
        q_and_l(*read_impedance(path))
