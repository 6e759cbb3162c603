import pathlib
import subprocess
import sys

SCRIPT = pathlib.Path(__file__).parent.parent / "scripts" / "cpu_table.py"


def run(spec):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec)], capture_output=True, text=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_sums_decks_samples_and_corners(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "converter/tt/weights.log", "Total analysis time (seconds) = 300.4\n")
    write(spec / "converter/tt/converter.log", "Total analysis time (seconds) = 1000\n")
    write(spec / "converter/tt/command.log", "Total analysis time (seconds) = 9999\n")
    write(spec / "offset/ss_hot_sample_1/run.log", "Total analysis time (seconds) = 20\n")
    write(spec / "offset/ss_hot_sample_2/run.log", "Total analysis time (seconds) = 30\n")
    write(spec / "loop/tt/run.log", "Total analysis time (seconds) = 7\n")
    write(spec / "loop/ff_cold/run.log", "Total analysis time (seconds) = 70\n")
    result = run(spec)
    assert result.returncode == 0, result.stderr
    assert "| converter | tt | 1300 |" in result.stdout
    assert "| offset | ss_hot | 50 |" in result.stdout
    assert "| loop | 77 |" in result.stdout
    assert "Total: 1427 s" in result.stdout


def test_a_log_without_count_fails(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "loop/tt/run.log", "Total analysis time (seconds) = 7\n")
    write(spec / "loop/ss_cold/run.log", "timestep too small\n")
    result = run(spec)
    assert result.returncode == 1
    assert "ss_cold" in result.stderr


def test_missing_folder_fails(tmp_path):
    assert run(tmp_path / "nothing").returncode == 1
