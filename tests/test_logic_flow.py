import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LOGS = pathlib.Path("flow/logs/ihp-sg13g2/naiadc_digital/base")

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 583.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
"""


def report(corner, check, first, second):
    return (f"begin {corner} {check}\nGroup                                    Slack\n"
            f"----------------------------------------------\n"
            f"asynchronous                           {first}\n"
            f"core_clock                             {second}\n"
            f"end {corner} {check}\n")


def good_sta():
    return (report("slow", "setup", "9.8645", "12.8350")
            + report("slow", "hold", "0.2549", "9.8645")
            + report("fast", "setup", "14.2277", "14.1963")
            + report("fast", "hold", "9.9129", "-0.1049"))


def write_run(tmp_path, sta, last="0"):
    logs = tmp_path / LOGS
    logs.mkdir(parents=True)
    if last is not None:
        (logs / "5_2_route.log").write_text(ROUTE.format(last=last))
    if sta is not None:
        (tmp_path / "sta.log").write_text(sta)


def read(tmp_path):
    result = subprocess.run(["tclsh", str(ROOT / "scripts" / "logic_flow.tcl"), "--logs", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures


def test_worst_group_in_either_order_and_last_route_count(tmp_path):
    write_run(tmp_path, good_sta(), last="2")
    code, figures = read(tmp_path)
    assert code == 0
    assert figures["setup_slack_slow_ns"] == "9.8645"
    assert figures["hold_slack_slow_ns"] == "0.2549"
    assert figures["setup_slack_fast_ns"] == "14.1963"
    assert figures["hold_slack_fast_ns"] == "-0.1049"
    assert figures["drc_violations"] == "2"


@pytest.mark.parametrize("sta, last", [
    (None, "0"),
    (good_sta(), None),
    (good_sta().replace("begin fast hold", "begin fast hld"), "0"),
    (good_sta().replace("0.2549", "0.25.49"), "0"),
    (good_sta().replace("14.1963", "INF").replace("14.2277", "INF"), "0"),
])
def test_missing_or_garbled_logs_fail(tmp_path, sta, last):
    write_run(tmp_path, sta, last=last)
    code, figures = read(tmp_path)
    assert code != 0
    assert "drc_violations" not in figures


def test_route_log_without_a_count_fails(tmp_path):
    write_run(tmp_path, good_sta())
    (tmp_path / LOGS / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    code, _ = read(tmp_path)
    assert code != 0
