import threading
from pathlib import Path

from benches import margins, model_subset

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/elbow8.toml"


def test_the_points_are_the_sign_off_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = margins.read_corners(CONFIG)
    assert model_subset.POINTS == (corners["tt"], corners["ss"])


class StandIn:
    """A runner that records every run, how many ran at once, and gives the whole section's runs the
    figures of `whole`."""

    def __init__(self, whole=None, barrier=None):
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.runs = []
        self.whole = whole or {"x": 1.0}
        self.barrier = barrier

    def __call__(self, bench, point, netlists, folder, template, full=False):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.runs.append((bench["name"], point, full))
        if self.barrier:
            self.barrier.wait()
        with self.lock:
            self.running -= 1
        return dict(self.whole) if full else {"x": 1.0}


def run(monkeypatch, tmp_path, runner, jobs):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(margins, "run_bench", runner)
    return model_subset.main(["--config", CONFIG, "--work", str(tmp_path), "--jobs", str(jobs),
                              "--only", "held", "--only", "keeper"])


def test_one_job_runs_one_bench_at_a_time(monkeypatch, tmp_path):
    runner = StandIn()
    assert run(monkeypatch, tmp_path, runner, 1) == 0
    assert runner.most == 1
    assert sorted(runner.runs, key=str) == sorted(
        [(name, point, full) for name in ("held", "keeper") for point in model_subset.POINTS for full in (False, True)],
        key=str)


def test_two_jobs_run_two_benches_at_once_and_no_more(monkeypatch, tmp_path):
    runner = StandIn(barrier=threading.Barrier(2, timeout=30))
    assert run(monkeypatch, tmp_path, runner, 2) == 0
    assert runner.most == 2


def test_a_figure_that_differs_fails_the_run(monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, StandIn(whole={"x": 1.0000001}), 1) == 1
    assert "x 1 against 1.0000001" in capsys.readouterr().out


def test_a_figure_printed_by_one_run_only_fails_the_run(monkeypatch, tmp_path, capsys):
    assert run(monkeypatch, tmp_path, StandIn(whole={"x": 1.0, "y": 2.0}), 1) == 1
    assert "y printed by one run only" in capsys.readouterr().out
