"""Two-level minimization (Quine-McCluskey) for the small functions of a cell.

``minimize(names, on, dc)`` returns a Liberty-style expression (``!``, ``&``,
``|``; a product in parentheses when there are several terms) of the function
that is 1 on ``on``, free on ``dc`` and 0 elsewhere.  Variables are bits of
the input tuple in the order of ``names``.  Cells have at most 7 inputs, so
the exact prime generation is cheap; the cover is essential primes first,
then the prime that covers most of what is left (ties by text order), which
is deterministic.
"""
from __future__ import annotations

import itertools

DASH = 2   # "don't care" position in an implicant


def _combine(a: tuple, b: tuple):
    diff = [i for i, (x, y) in enumerate(zip(a, b)) if x != y]
    if len(diff) == 1 and DASH not in (a[diff[0]], b[diff[0]]):
        i = diff[0]
        return a[:i] + (DASH,) + a[i + 1:]
    return None


def primes(n: int, terms: set[tuple]) -> set[tuple]:
    cur, out = set(terms), set()
    while cur:
        used, nxt = set(), set()
        for a, b in itertools.combinations(sorted(cur), 2):
            c = _combine(a, b)
            if c is not None:
                nxt.add(c)
                used |= {a, b}
        out |= cur - used
        cur = nxt
    return out


def _covers(imp: tuple, m: tuple) -> bool:
    return all(i == DASH or i == v for i, v in zip(imp, m))


def _term(names, imp) -> str:
    lits = [n if v == 1 else f"!{n}" for n, v in zip(names, imp) if v != DASH]
    return "&".join(lits)


def cover(names: list[str], on: set[tuple], dc: set[tuple] = frozenset()) -> list[tuple]:
    on = {tuple(t) for t in on}
    if not on:
        return []
    pr = sorted(primes(len(names), on | {tuple(t) for t in dc}), key=lambda p: (_term(names, p), p))
    left, chosen = set(on), []
    for m in sorted(on):                           # essential primes
        cov = [p for p in pr if _covers(p, m)]
        if len(cov) == 1 and cov[0] not in chosen:
            chosen.append(cov[0])
    for p in chosen:
        left -= {m for m in left if _covers(p, m)}
    while left:
        best = max(pr, key=lambda p: (sum(_covers(p, m) for m in left), -sum(v != DASH for v in p)))
        chosen.append(best)
        left -= {m for m in left if _covers(best, m)}
    return chosen


def minimize(names: list[str], on, dc=frozenset()) -> str:
    """Minimal sum of products as Liberty text: "0", "1", "A", "!A", "A&B", "(A&B) | (!C)"."""
    on = {tuple(t) for t in on}
    dc = {tuple(t) for t in dc}
    if not on:
        return "0"
    if len(on | dc) == 2 ** len(names):
        return "1"
    terms = sorted(_term(names, p) for p in cover(names, on, dc))
    if len(terms) == 1:
        return terms[0]
    return " | ".join(f"({t})" if "&" in t else t for t in terms)


def evaluate(expr: str, env: dict[str, int]) -> int:
    """Value of a Liberty expression written by ``minimize`` (or a plain literal)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {"__builtins__": {}}, dict(env))))  # noqa: S307 - own expressions
