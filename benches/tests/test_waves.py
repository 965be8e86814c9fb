import numpy as np
import pytest

from benches.post import waves


def write(path, names, rows):
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_a_file_is_read(tmp_path):
    write(tmp_path / "a.dat", ["v(x)"], [[0, 0], [1e-12, 1.0], [2e-12, 1.8]])
    data = waves.load(tmp_path / "a.dat")
    assert list(data) == ["time", "v(x)"]
    assert data["v(x)"][-1] == pytest.approx(1.8)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.load(tmp_path / "none.dat")


def test_a_garbled_value_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(x)\n0 0\n1e-12 1.0x\n2e-12 1\n")
    with pytest.raises(waves.WaveError, match="garbled"):
        waves.load(tmp_path / "a.dat")


def test_a_short_row_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(x) v(y)\n0 0 0\n1e-12 1.0\n2e-12 1 1\n")
    with pytest.raises(waves.WaveError, match="values for"):
        waves.load(tmp_path / "a.dat")


def test_pulses_and_their_widths():
    time = np.linspace(0, 10, 1001)
    values = np.where(((time > 2) & (time < 4)) | (time > 7), 1.0, 0.0)
    found = waves.pulses(time, values, 0.5)
    assert len(found) == 2
    assert found[0][1] - found[0][0] == pytest.approx(2.0, abs=0.02)
    assert found[1][1] is None


def test_a_masked_integral():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.0, 1.0, 1.0, 1.0])
    mask = np.array([True, True, False, False])
    assert waves.integral(time, values) == pytest.approx(3.0)
    assert waves.integral(time, values, mask) == pytest.approx(1.0)
