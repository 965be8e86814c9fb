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


def test_the_point_of_a_bench_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.95")
    assert waves.bench_temp() == -40.0 and waves.bench_vdd() == 1.95
    for section in ("tt", "ss", "ff", "sf", "fs"):
        monkeypatch.setenv("SIGNOFF_PROCESS", section)
        assert waves.bench_process() == section


@pytest.mark.parametrize("text", ["nokit", "TT", "tt_mm", " tt", "", None])
def test_a_garbled_or_missing_process_fails(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_PROCESS", text)
    with pytest.raises(waves.WaveError, match="SIGNOFF_PROCESS"):
        waves.bench_process()


@pytest.mark.parametrize("name, read", [("SIGNOFF_TEMP", waves.bench_temp), ("SIGNOFF_VDD", waves.bench_vdd)])
@pytest.mark.parametrize("text", ["hot", "25 C", "", "nan", "inf", None])
def test_a_garbled_or_missing_temperature_or_supply_fails(monkeypatch, name, read, text):
    if text is None:
        monkeypatch.delenv(name, raising=False)
    else:
        monkeypatch.setenv(name, text)
    with pytest.raises(waves.WaveError, match=name):
        read()


def test_a_run_that_stopped_early_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(a)\n0 0\n1e-9 1\n2.1e-9 0\n")
    with pytest.raises(waves.WaveError, match="stopped at 2.1e-09"):
        waves.load(tmp_path / "a.dat", until=4e-9)


def test_a_run_that_reached_its_stop_loads(tmp_path):
    (tmp_path / "a.dat").write_text("time v(a)\n0 0\n1e-9 1\n4e-9 0\n")
    assert waves.load(tmp_path / "a.dat", until=4e-9)["v(a)"][-1] == 0
