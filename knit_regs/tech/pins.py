"""The power pins of every cell, with the kit's names, and what each one is.

VPWR/VGND are the rails; VPB/VNB bias the n-well and the p-substrate.  A
diffusion of type n sits on VGND's side of the row, p on VPWR's.
"""
from __future__ import annotations

from . import layers as L
from . import template as T

VPWR, VGND, VPB, VNB = "VPWR", "VGND", "VPB", "VNB"
POWER_PINS = (VPWR, VGND, VPB, VNB)
RAILS = (VPWR, VGND)
SUPPLY = {"n": VGND, "p": VPWR}                  # diffusion kind -> its supply
RAIL_Y = {VGND: 0, VPWR: T.HEIGHT}               # rail centre in the cell frame
WELL_OF = {VPB: VPWR, VNB: VGND}                 # a well and the rail that biases it
LOGIC = {VPWR: 1, VGND: 0, VPB: 1, VNB: 0}       # switch-level value
LEF_USE = {VPWR: "POWER", VPB: "POWER", VGND: "GROUND", VNB: "GROUND"}
MAGIC_USE = {VPWR: "power", VPB: "power", VGND: "ground", VNB: "ground"}
WELL_LAYER = {VPB: L.LEF_LAYER[L.NWELL], VNB: L.LEF_LAYER[L.PWELL]}   # LEF layer of a well pin
# Liberty pg_pin: (pg_type, related bias pin)
PG_TYPE = {VPWR: ("primary_power", VPB), VGND: ("primary_ground", VNB), VPB: ("nwell", None), VNB: ("pwell", None)}
