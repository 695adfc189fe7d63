"""Per-stage wall-time table at the end of the run (a stage = a test file)."""
import time
from collections import defaultdict

_stage = defaultdict(float)
_count = defaultdict(int)
_t0 = time.time()


def pytest_runtest_logreport(report):
    stage = report.nodeid.split("::")[0]
    _stage[stage] += report.duration
    if report.when == "call":
        _count[stage] += 1


def pytest_terminal_summary(terminalreporter):
    tr = terminalreporter
    tr.write_sep("-", "per-stage wall time")
    for stage, secs in sorted(_stage.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{stage:<40} {_count[stage]:>4} tests {secs:8.1f} s")
    tr.write_line(f"{'total':<40} {sum(_count.values()):>4} tests {time.time() - _t0:8.1f} s")
