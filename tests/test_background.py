"""Background stages (knit_regs/tools/background.py): a function run in its own niced process
gives its value or its error, and the tools it starts there are not cut short by the
timeouts that guard the foreground against a hung tool (a niced run waits for the cores)."""
from __future__ import annotations

import math
import subprocess

import pytest

from knit_regs import tools
from knit_regs.tools import background as bg


def test_a_job_returns_the_functions_value(tmp_path):
    assert bg.Job(math.factorial, 10, work=tmp_path).result() == 3628800


def test_a_job_raises_the_functions_error_with_its_traceback(tmp_path):
    with pytest.raises(RuntimeError, match=r"(?s)math.factorial \(background\) failed:.*ValueError: factorial"):
        bg.Job(math.factorial, -1, work=tmp_path).result()


def test_a_niced_tool_run_waits_past_the_foregrounds_timeout(tmp_path):
    """`sleep 1.5` with a 1 s timeout: cut short in the foreground, run to its end in a job."""
    with pytest.raises(subprocess.TimeoutExpired):
        tools.run("sleep", ["1.5"], timeout=1)
    assert bg.Job(tools.run, "sleep", ["1.5"], timeout=1, work=tmp_path).result().returncode == 0
