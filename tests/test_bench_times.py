"""tools/bench_times.py: known answers and bad input."""
import os
import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parents[1] / "tools" / "bench_times.py"


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True)


def make_run(folder, start, end, log="run.log"):
    folder.mkdir(parents=True)
    for name, t in ((log + ".cmd", start), (log, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (t, t))


def test_known_times(tmp_path):
    make_run(tmp_path / "spec" / "convert" / "tt", 1000, 1300)
    make_run(tmp_path / "spec" / "offset" / "tt_sample_1", 1000, 1060)
    make_run(tmp_path / "spec" / "offset" / "tt_sample_2", 1030, 1100)
    make_run(tmp_path / "spec" / "logic" / "tt", 1200, 1201, log="command.log")
    # a command bench whose decks ran through model/blocks.py: its core time is their CPU time
    make_run(tmp_path / "spec" / "converter" / "tt", 1000, 1500, log="command.log")
    for deck, text in (("a", "wall_s 480.0 cpu_s 470.5\n"), ("b", "wall_s 300.0 cpu_s 290.0\n")):
        (tmp_path / "spec" / "converter" / "tt" / deck).mkdir()
        (tmp_path / "spec" / "converter" / "tt" / deck / "deck.time").write_text(text)
    out = run(str(tmp_path))
    assert out.returncode == 0, out.stderr
    rows = {line.split()[0]: line.split()[1:] for line in out.stdout.splitlines()[1:]}
    assert rows["convert"] == ["1", "300", "300"]
    assert rows["offset"] == ["2", "100", "130"]
    assert rows["logic"] == ["1", "1", "1"]
    assert rows["converter"] == ["1", "500", "760"]
    out = run(str(tmp_path), "--runs")
    assert out.returncode == 0, out.stderr
    assert "offset/tt_sample_2" in out.stdout and "converter/tt" in out.stdout


def test_garbled_deck_time_fails(tmp_path):
    make_run(tmp_path / "spec" / "converter" / "tt", 1000, 1500, log="command.log")
    (tmp_path / "spec" / "converter" / "tt" / "a").mkdir()
    (tmp_path / "spec" / "converter" / "tt" / "a" / "deck.time").write_text("wall_s 480.0 cpu_s\n")
    out = run(str(tmp_path))
    assert out.returncode == 2 and "garbled" in out.stderr


def test_missing_folder_fails(tmp_path):
    assert run(str(tmp_path / "none")).returncode == 2


def test_incomplete_run_fails(tmp_path):
    (tmp_path / "spec" / "thd" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "thd" / "tt" / "run.log.cmd").write_text("x")
    out = run(str(tmp_path))
    assert out.returncode == 2 and "lacks" in out.stderr
