"""Shared fixtures: the sign-off tier builds the whole library once per session."""
from __future__ import annotations

import os

import pytest

from knit_regs import build


@pytest.fixture(scope="session")
def library():
    """Every cell built and checked (Magic DRC and KLayout in place, LVS), plus the abutment array."""
    results, array = build.build_all(jobs=os.cpu_count() or 2, array=True)
    return {r.name: r for r in results}, array
