import pathlib
import subprocess

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "crossings.tcl"
CROSSINGS = ["ss_cold_bcs", "ff_hot_low_wcs", "ff_hot_low_bcs", "tt_wcs", "tt_bcs"]

LIMITS = """kind = "models"

[[spec]]
name = "ron"
figure = "switch_ron.ron_max_ohm"
max = 100
unit = "ohm"

[[spec]]
name = "margin"
figure = "switch_stress.stress_margin_mv"
min = 0
unit = "mV"

[[spec]]
name = "gap"
figure = "clock_gen_timing.gap_ns"
min = 1.5
unit = "ns"
corners = ["ss_hot"]
"""


def project(tmp_path, logs):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "naiadc.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "naiadc.toml").write_text('include = "signoff/naiadc.limits.toml"\n')
    for (bench, crossing), (text, code) in logs.items():
        folder = tmp_path / "build" / "crossings" / bench / crossing
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
        (folder / "exit_code").write_text(f"{code}\n")
        (folder / "cpu_seconds").write_text("12.5 0.5\n")
        (folder / "state").write_text("abc1234")
    subprocess.run(["tclsh", str(SCRIPT), "table"], cwd=tmp_path, check=True, capture_output=True)
    return (tmp_path / "build" / "crossings" / "table.md").read_text()


def row(table, figure):
    line = next(line for line in table.splitlines() if f"| {figure} |" in line)
    return [cell.strip() for cell in line.strip("|").split("|")][4:]


# judging against the row's limit

def test_values_are_judged_on_both_sides_of_a_limit(tmp_path):
    ron = ["62.8", "100.5", "99.9", "150", "0.5"]
    margin = ["-0.1", "48.6", "0", "20", "-30"]
    logs = {("switch_ron", c): (f"ron_max_ohm = {v}\n", 0) for c, v in zip(CROSSINGS, ron)}
    logs |= {("switch_stress", c): (f"stress_margin_mv = {v}\n", 0) for c, v in zip(CROSSINGS, margin)}
    table = project(tmp_path, logs)
    assert row(table, "ron_max_ohm") == ["62.8 pass", "100.5 miss", "99.9 pass", "150 miss", "0.5 pass"]
    assert row(table, "stress_margin_mv") == ["-0.1 miss", "48.6 pass", "0 pass", "20 pass", "-30 miss"]


def test_the_last_printed_value_counts_and_other_lines_are_ignored(tmp_path):
    text = "ron_max_ohm = 500\nron_max_ohm_extra = 1\nTotal analysis time (seconds) = 3\nron_max_ohm = 80\n"
    logs = {("switch_ron", c): (text, 0) for c in CROSSINGS}
    assert row(project(tmp_path, logs), "ron_max_ohm") == ["80 pass"] * 5


def test_a_row_bound_to_other_corners_is_printed_not_judged(tmp_path):
    logs = {("clock_gen_timing", c): ("gap_ns = 1.2\n", 0) for c in CROSSINGS}
    assert row(project(tmp_path, logs), "gap_ns") == ["1.2 (not judged)"] * 5


# runs that did not give a figure

@pytest.mark.parametrize("text, code, expected", [
    ("ron_max_ohm = 60\ndoAnalyses: TRAN:  Timestep too small; trouble with node vdda\n", 0, "stopped"),
    ("ron_max_ohm = 60\n", 1, "stopped"),
    ("ron_max_ohm = failed\n", 0, "none no value"),
    ("", 0, "none no value"),
])
def test_a_broken_or_empty_run_never_passes(tmp_path, text, code, expected):
    logs = {("switch_ron", c): (text, code) for c in CROSSINGS}
    assert row(project(tmp_path, logs), "ron_max_ohm") == [expected] * 5


def test_a_missing_run_is_listed_as_stopped(tmp_path):
    logs = {("switch_ron", c): ("ron_max_ohm = 60\n", 0) for c in CROSSINGS[1:]}
    table = project(tmp_path, logs)
    assert row(table, "ron_max_ohm") == ["stopped"] + ["60 pass"] * 4
    assert "- switch_ron at ss_cold_bcs: did not finish" in table
