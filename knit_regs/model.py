"""The contract between the stages: geometry (Rect, Label, Layout) and the
typed record of a built cell (CellRecord, stored as cell.json).

Geometry is integer nanometres on the layer names of ``tech/layers.py``.  The
generator writes a cell's Layout (layout.json) and CellRecord (cell.json) into
its build folder; characterization, views and blocks read them back from there
and never import the generator.
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .tech import template as T


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def spaced(self, o: "Rect", s: int) -> bool:
        """True if the two rectangles are at least s apart (Euclidean)."""
        dx = max(o.x0 - self.x1, self.x0 - o.x1, 0)
        dy = max(o.y0 - self.y1, self.y0 - o.y1, 0)
        return dx * dx + dy * dy >= s * s


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int
    cls: str      # input/output/inout
    use: str      # signal/power/ground


@dataclass
class Layout:
    name: str
    width: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    hints: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    lef_class: str = "CORE"
    height: int = T.HEIGHT

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str = "") -> Rect:
        r = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(r)
        return r

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=0, sort_keys=True)

    @classmethod
    def from_json(cls, text: str) -> "Layout":
        d = json.loads(text)
        return cls(d["name"], d["width"], [Rect(**r) for r in d["rects"]],
                   [Label(**{**lb, "rect": Rect(**lb["rect"])}) for lb in d["labels"]],
                   {k: [tuple(b) for b in v] for k, v in d["hints"].items()}, d["lef_class"], d["height"])


@dataclass(frozen=True)
class Port:
    name: str
    direction: str     # input, output, inout


@dataclass(frozen=True)
class Arc:
    src: str
    dst: str
    unate: str                       # positive_unate, negative_unate, non_unate
    when: tuple[tuple[int, ...], ...]  # side-input states (input order, without src) that sensitize


@dataclass
class CellRecord:
    """What the later stages need to know of a built cell."""
    name: str
    kind: str              # logic, tap, fill, decap, tie (what a datasheet calls it)
    drive: str
    lef_class: str
    width_um: float
    height_um: float
    area_um2: float
    ports: list[Port]
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    arcs: list[Arc]
    truth_table: list[tuple[tuple[int, ...], tuple[int | None, ...]]]

    FILE = "cell.json"

    @property
    def port_names(self) -> list[str]:
        return [p.name for p in self.ports]

    def to_dict(self) -> dict:
        """The cell.json layout (key names as Liberty and Verilog speak of arcs)."""
        d = asdict(self)
        d["arcs"] = [{"from": a.src, "to": a.dst, "unate": a.unate, "when": [list(w) for w in a.when]}
                     for a in self.arcs]
        d["truth_table"] = [[list(i), list(o)] for i, o in self.truth_table]
        return d

    @classmethod
    def from_dict(cls, d: dict) -> "CellRecord":
        return cls(d["name"], d["kind"], d["drive"], d["lef_class"], d["width_um"], d["height_um"],
                   d["area_um2"], [Port(**p) for p in d["ports"]], d["inputs"], d["outputs"], d["function"],
                   [Arc(a["from"], a["to"], a["unate"], tuple(tuple(w) for w in a["when"])) for a in d["arcs"]],
                   [(tuple(i), tuple(o)) for i, o in d["truth_table"]])

    def write(self, cell_dir: Path) -> None:
        (cell_dir / self.FILE).write_text(json.dumps(self.to_dict(), indent=1, sort_keys=True))

    @classmethod
    def read(cls, cell_dir: Path) -> "CellRecord":
        return cls.from_dict(json.loads((Path(cell_dir) / cls.FILE).read_text()))
