"""A stage of the flow run in a process of its own, at low priority, while the caller goes on.

The test session starts its long independent stages this way (tests/conftest.py): each one
runs a module-level function of the flow in its own process and run folder, niced, so it
takes the cores the foreground leaves idle (a single-threaded OpenROAD or Magic run leaves
one of two) and yields them when the foreground needs them.  ``Job.result()`` waits for the
process and returns the function's value, or raises its error with the traceback.  Nothing
here depends on wall time: a job's result is the function's, however long it took.
"""
from __future__ import annotations

import importlib
import os
import pickle
import subprocess
import sys
import time
import traceback
from pathlib import Path
from typing import Any, Callable

NICE = 10          # below the foreground (0): a job fills idle cores and never slows the rest


class Job:
    """``func(*args, **kwargs)`` in a new niced Python process; its input, result and output
    go to ``work`` (background_in.pickle, background_out.pickle, background.txt)."""

    def __init__(self, func: Callable, *args: Any, work: Path, **kwargs: Any):
        self.name = f"{func.__module__}.{func.__qualname__}"
        work.mkdir(parents=True, exist_ok=True)
        inp, self.out, self.said = work / "background_in.pickle", work / "background_out.pickle", work / "background.txt"
        self.out.unlink(missing_ok=True)
        inp.write_bytes(pickle.dumps((func.__module__, func.__qualname__, args, kwargs)))
        root = str(Path(__file__).resolve().parents[2])          # the checkout, first on the path
        env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [root, os.environ.get("PYTHONPATH")])))
        self.started = time.time()
        with open(self.said, "w") as log:
            self.proc = subprocess.Popen([sys.executable, "-m", __name__, str(inp), str(self.out)], stdout=log,
                                         stderr=subprocess.STDOUT, env=env, preexec_fn=lambda: os.nice(NICE))

    def result(self) -> Any:
        rc = self.proc.wait()
        if not self.out.is_file():
            raise RuntimeError(f"{self.name} (background) ended with rc {rc} and no result; "
                               f"it said: {self.said.read_text()[-1500:]}")
        status, value = pickle.loads(self.out.read_bytes())
        if status == "error":
            raise RuntimeError(f"{self.name} (background) failed:\n{value}")
        return value

    @property
    def seconds(self) -> float | None:
        """Wall seconds from start to result, for the reports (None while it runs)."""
        return self.out.stat().st_mtime - self.started if self.out.is_file() else None

    def stop(self) -> None:
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()


def _main(inp: str, out: str) -> None:
    module, name, args, kwargs = pickle.loads(Path(inp).read_bytes())
    try:
        func = importlib.import_module(module)
        for part in name.split("."):
            func = getattr(func, part)
        value = ("ok", func(*args, **kwargs))
    except BaseException:  # the caller raises it, with this traceback
        value = ("error", traceback.format_exc())
    Path(out).write_bytes(pickle.dumps(value))


if __name__ == "__main__":
    _main(*sys.argv[1:3])
