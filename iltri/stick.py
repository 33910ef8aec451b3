"""Stick diagrams: the layout source of every cell (Iltri specification,
section 3, item 2) and their compiler to klayout.db polygons.

A stick file says what goes where: diffusion strips (a sequence of source and
drain nets and gates), poly joins and poly contacts, Metal1 wires along the
tracks, well ties and pins. The compiler derives every rule-driven size from
`iltri.tech` (diffusion lengths, contact and enclosure sizes, poly end caps,
Metal1 pads, Via1 landings, rails, NWell and pSD bands, prBoundary), so that a
stick file holds positions and nets only. The format is described in
docs/stick-format.md.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS, RULES, template, um2dbu

GRID_UM = 0.005          # every coordinate in a stick file lies on this grid
# Kit rules the compiler needs that iltri.tech.RULES does not hold yet (their
# place is there): pSD.c1, pSD enclosure of P+Activ in PWell; NW.d, NWell
# space to N+Activ; M2.c and M2.c1, Metal2 enclosure of Via1 on its sides and
# at a line end (the kit's values, used by `via`).
R = RULES
M2_C, M2_C1 = 0.005, 0.05

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_NUM = r"-?\d+(?:\.\d+)?"
_DIFF = re.compile(rf"^(?:({_NAME})|\(({_NAME})\))(?::({_NUM}))?(?:@(\S+))?$")
_GATE = re.compile(rf"^\[({_NAME})(?::({_NUM}))?(?::({_NUM}))?\]$")
_REF = re.compile(rf"^({_NAME})\.(\d+)$")


class StickError(ValueError):
    """A stick file that cannot be compiled; the message names file and line."""


def _box(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    return kdb.Box(um2dbu(min(x0, x1)), um2dbu(min(y0, y1)),
                   um2dbu(max(x0, x1)), um2dbu(max(y0, y1)))


def _centred(x: float, y: float, hx: float, hy: float) -> kdb.Box:
    return _box(x - hx, y - hy, x + hx, y + hy)


def _on_grid(v: float) -> bool:
    return abs(v / GRID_UM - round(v / GRID_UM)) < 1e-6


def _r(v: float) -> float:
    return round(v, 6)


def _xy(vertical: bool, a: float, c: float) -> tuple:
    """(x, y) of a point given along a strip (a) and across it (c)."""
    return (c, a) if vertical else (a, c)


def _sbox(vertical: bool, a0: float, c0: float, a1: float, c1: float) -> kdb.Box:
    """A box given along a strip (a0 .. a1) and across it (c0 .. c1)."""
    return _box(c0, a0, c1, a1) if vertical else _box(a0, c0, a1, c1)


@dataclass
class Item:
    kind: str                       # "diff" (source/drain) or "gate"
    net: str
    contacted: bool = False
    length: float | None = None     # diffusion length along x (None: the rule minimum)
    w: float = 0.0                  # gate width (W of the device)
    l: float | None = None          # gate length (None: the strip's L)
    cont_y: list = field(default_factory=list)
    x0: float = 0.0                 # along the strip (x; y in a vstrip)
    x1: float = 0.0
    cont_x: float = 0.0             # contact position along the strip
    vertical: bool = False          # item of a vstrip

    @property
    def xc(self) -> float:
        return _r((self.x0 + self.x1) / 2)


@dataclass
class Strip:
    name: str
    mos: str                        # "nmos" | "pmos"
    items: list
    line: int
    y0: float | None                # bottom-aligned strip (left-aligned vstrip: x0)
    y1: float | None                # top-aligned strip (right-aligned vstrip: x1)
    L: float = 0.0
    vertical: bool = False          # a vstrip: items run upwards, gates horizontal
    join: str | None = None         # vstrip: the strip item its last diffusion joins

    def band(self, w: float) -> tuple:
        """y range (x range in a vstrip) of a device of width w in this strip."""
        if self.y0 is not None:
            return self.y0, _r(self.y0 + w)
        return _r(self.y1 - w), self.y1


@dataclass
class Compiled:
    """A compiled cell: shapes per layer (klayout.db.Region, dbu), labels,
    pins (name -> access point), devices (strip, nmos|pmos, gate net, W, L)."""
    name: str
    width: float
    shapes: dict
    labels: list
    pins: dict
    devices: list

    def insert(self, layout: kdb.Layout) -> kdb.Cell:
        cell = layout.create_cell(self.name)
        for lname, region in self.shapes.items():
            if not region.is_empty():
                cell.shapes(layout.layer(*LAYERS[lname])).insert(region)
        for lname, text, x, y in self.labels:
            cell.shapes(layout.layer(*LAYERS[lname])).insert(
                kdb.Text(text, kdb.Trans(um2dbu(x), um2dbu(y))))
        return cell


class _Compiler:
    def __init__(self, text: str, source: str):
        self.text = text
        self.source = source
        self.tpl = template()
        self.name = None
        self.sites = 0
        self.width = 0.0
        self.strips: dict[str, Strip] = {}
        self.lineno = 0
        self.sh = {k: kdb.Region() for k in LAYERS}
        self.labels, self.pins, self.devices = [], {}, []
        self.pads = {}              # id(gate item) -> (x, y) of its poly contact
        self.pin_stmts = []

    # --- errors and numbers ------------------------------------------------
    def err(self, msg: str) -> StickError:
        return StickError(f"{self.source}:{self.lineno}: {msg}")

    def num(self, s: str, what: str = "coordinate") -> float:
        try:
            v = float(s)
        except ValueError:
            raise self.err(f"{what} {s!r} is not a number") from None
        if not _on_grid(v):
            raise self.err(f"{what} {s} is off the {GRID_UM} um grid")
        return _r(v)

    def track(self, s: str) -> float:
        k = int(s[1:]) if s[1:].isdigit() else -1
        if not 1 <= k <= self.tpl.tracks - 1:
            raise self.err(f"no Metal1 track {s!r} (t1 .. t{self.tpl.tracks - 1})")
        return _r(k * self.tpl.m1_pitch)

    # --- references and points ----------------------------------------------
    def item(self, s: str) -> Item:
        m = _REF.match(s)
        if not m or m.group(1) not in self.strips:
            raise self.err(f"no such strip item {s!r}")
        items = self.strips[m.group(1)].items
        k = int(m.group(2))
        if k >= len(items):
            raise self.err(f"strip {m.group(1)} has no item {k}")
        return items[k]

    def anchor(self, s: str) -> tuple:
        """(x, y) of an item's contact: a diffusion's first contact or a
        gate's poly contact."""
        it = self.item(s)
        if it.kind == "gate":
            if id(it) not in self.pads:
                raise self.err(f"gate {s} has no poly contact (pcont before use)")
            return self.pads[id(it)]
        if not it.contacted:
            raise self.err(f"{s} is an uncontacted diffusion")
        return _xy(it.vertical, it.cont_x, it.cont_y[0])

    def xcoord(self, s: str) -> float:
        if _REF.match(s):
            return self.anchor(s)[0]
        return self.num(s, "x")

    def ycoord(self, s: str) -> float:
        if re.fullmatch(r"t\d+", s):
            return self.track(s)
        if _REF.match(s):
            return self.anchor(s)[1]
        return self.num(s, "y")

    def point(self, s: str) -> tuple:
        if "," in s:
            xs, ys = s.split(",", 1)
            return self.xcoord(xs), self.ycoord(ys)
        return self.anchor(s)

    # --- primitive shapes -----------------------------------------------------
    def contact(self, x: float, y: float, pad: str):
        """A Cont with its Metal1 pad: end caps (M1.c1) above and below ('v')
        or left and right ('h')."""
        half = R["Cnt.a_size"] / 2
        w, e = R["M1.a_width"] / 2, half + R["M1.c1_cont_endenc"]
        self.sh["Cont"].insert(_centred(x, y, half, half))
        self.sh["Metal1"].insert(_centred(x, y, w, e) if pad == "v" else _centred(x, y, e, w))

    def poly_pad(self, x: float, y: float, pad: str):
        h = R["Cnt.a_size"] / 2 + R["Cnt.d_poly_enc"]
        self.sh["GatPoly"].insert(_centred(x, y, h, h))
        self.contact(x, y, pad)

    # --- statements -----------------------------------------------------------
    def run(self) -> Compiled:
        for self.lineno, raw in enumerate(self.text.splitlines(), 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            kw, *args = line.split()
            handler = getattr(self, f"_kw_{kw}", None)
            if handler is None:
                raise self.err(f"unknown statement {kw!r}")
            if kw != "cell" and self.name is None:
                raise self.err("the first statement must be 'cell NAME sites N'")
            handler(args)
        if self.name is None:
            raise StickError(f"{self.source}: no 'cell' statement")
        self._template()
        self._pins()
        return Compiled(self.name, self.width, self.sh, self.labels, self.pins, self.devices)

    def _kw_cell(self, args):
        if self.name is not None:
            raise self.err("second 'cell' statement")
        if len(args) != 3 or args[1] != "sites" or not args[2].isdigit() or int(args[2]) < 1:
            raise self.err("expected 'cell NAME sites N'")
        self.name, self.sites = args[0], int(args[2])
        self.width = _r(self.sites * self.tpl.site_w)

    def _kw_strip(self, args):
        self._strip(args, False)

    def _kw_vstrip(self, args):
        # vstrip NAME nmos|pmos y=Y x0=X|x1=X w=W [l=L] [join=S.k] : ITEMS -- a
        # strip whose items run upwards from y=Y, its gates horizontal, its
        # devices left-aligned at x0 (or right-aligned at x1); with join=S.k
        # its last diffusion is uncontacted and joins item k of strip S above
        self._strip(args, True)

    def _strip(self, args, vertical: bool):
        usage = ("expected 'vstrip NAME nmos|pmos y=Y x0=X|x1=X w=W [l=L] [join=S.k] : ITEMS'"
                 if vertical else "expected 'strip NAME nmos|pmos x=X y0=Y|y1=Y w=W [l=L] : ITEMS'")
        start, lo, hi = ("y", "x0", "x1") if vertical else ("x", "y0", "y1")
        if ":" not in args:
            raise self.err(usage)
        i = args.index(":")
        head, body = args[:i], args[i + 1:]
        if len(head) < 2 or head[1] not in ("nmos", "pmos") or not re.fullmatch(_NAME, head[0]):
            raise self.err(usage)
        name = head[0]
        if name in self.strips:
            raise self.err(f"strip {name!r} defined twice")
        opts, join = {}, None
        for h in head[2:]:
            k, _, v = h.partition("=")
            if vertical and k == "join" and join is None and _REF.match(v):
                join = v
                continue
            if k not in (start, lo, hi, "w", "l") or not v or k in opts:
                raise self.err(f"bad strip option {h!r}")
            opts[k] = self.num(v, k)
        if start not in opts or "w" not in opts or ((lo in opts) == (hi in opts)):
            raise self.err(f"a strip needs {start}=, w= and one of {lo}= / {hi}=")
        items = []
        for tok in body:
            g = _GATE.match(tok)
            if g:
                gl = self.num(g.group(3), "gate length") if g.group(3) else None
                if gl is not None and gl + 1e-9 < R["Gat.a_width"]:
                    raise self.err(f"gate {tok}: length {gl} is below the rule minimum "
                                   f"{R['Gat.a_width']}")
                items.append(Item("gate", g.group(1),
                                  w=self.num(g.group(2), "gate width") if g.group(2) else opts["w"],
                                  l=gl))
                continue
            d = _DIFF.match(tok)
            if not d:
                raise self.err(f"bad strip item {tok!r}")
            if d.group(2) and d.group(4):
                raise self.err(f"uncontacted diffusion {tok!r} cannot hold contacts")
            items.append(Item("diff", d.group(1) or d.group(2), contacted=bool(d.group(1)),
                              length=self.num(d.group(3), "length") if d.group(3) else None,
                              cont_y=d.group(4).split(",") if d.group(4) else []))
        if not items or items[0].kind != "diff" or items[-1].kind != "diff":
            raise self.err("a strip starts and ends with a diffusion")
        for it in items:
            it.vertical = vertical
        if join is not None and (items[-1].contacted or items[-1].cont_y):
            raise self.err("the last diffusion of a joined vstrip is uncontacted: (NET)")
        if any(a.kind == b.kind for a, b in zip(items, items[1:])):
            raise self.err("diffusions and gates must alternate in a strip")
        s = Strip(name, head[1], items, self.lineno, opts.get(lo), opts.get(hi),
                  opts.get("l", R["Gat.a_width"]), vertical, join)
        self._place(s, opts[start])
        self.strips[name] = s
        self._draw_strip(s)

    def _place(self, s: Strip, x: float):
        """x ranges from the rules: a contacted end Cnt.c + Cnt.a + Cnt.f, a
        contacted middle 2 Cnt.f + Cnt.a, an uncontacted middle Gat.b; a
        longer length may be written, never a shorter one."""
        n = len(s.items)
        for i, it in enumerate(s.items):
            if it.kind == "gate":
                span = it.l if it.l is not None else s.L
            else:
                end = i in (0, n - 1)
                if not it.contacted:
                    if end and not (s.join and i == n - 1):
                        raise self.err(f"strip end {it.net} must be contacted")
                    need = R["Gat.b_space"] if not end else 0.0
                else:
                    need = (R["Cnt.c_activ_enc"] if end else R["Cnt.f_to_gate"]) + \
                        R["Cnt.a_size"] + R["Cnt.f_to_gate"]
                need = _r(need)
                if it.length is not None and it.length + 1e-9 < need:
                    raise self.err(f"diffusion {it.net}: length {it.length} is below "
                                   f"the rule minimum {need}")
                span = it.length if it.length is not None else need
            it.x0, x = x, _r(x + span)
            it.x1 = x
            if it.kind == "diff" and it.contacted:
                off = R["Cnt.c_activ_enc"] + R["Cnt.a_size"] / 2
                it.cont_x = _r(it.x0 + off) if i == 0 else _r(it.x1 - off) if i == n - 1 else it.xc

    def _draw_strip(self, s: Strip):
        n = len(s.items)
        act = kdb.Region()
        gd = R["Gat.d_to_activ"]
        v = s.vertical
        if s.join:
            self._join_end(s)
        for i, it in enumerate(s.items):
            if it.kind == "gate":
                lo, hi = s.band(it.w)
                act.insert(_sbox(v, it.x0, lo, it.x1, hi))
                ext = R["Gat.c_endcap"]
                self.sh["GatPoly"].insert(_sbox(v, it.x0, lo - ext, it.x1, hi + ext))
                self.devices.append((s.name, s.mos, it.net, it.w, _r(it.x1 - it.x0)))
                continue
            left = s.items[i - 1] if i > 0 else None
            right = s.items[i + 1] if i < n - 1 else None
            ws = [g.w for g in (left, right) if g is not None]
            wmin = min(ws)
            lo, hi = s.band(wmin)
            act.insert(_sbox(v, it.x0, lo, it.x1, hi))
            # a wider neighbour: the wider Activ keeps Gat.d from the narrower
            # gate's poly, so that no gate sees a step in its Activ
            for g in (left, right):
                if g is not None and g.w > wmin:
                    x_from = it.x0 + gd if g is right else it.x0
                    x_to = it.x1 if g is right else it.x1 - gd
                    if x_to <= x_from:
                        raise self.err(f"diffusion {it.net} is too short for its Activ step")
                    glo, ghi = s.band(g.w)
                    act.insert(_sbox(v, x_from, glo, x_to, ghi))
            if it.contacted:
                across = self.xcoord if v else self.ycoord
                ys = [across(c) for c in it.cont_y] or [_r((lo + hi) / 2)]
                it.cont_y = ys
                for y in ys:
                    px, py = _xy(v, it.cont_x, y)
                    # the pad's end caps point across the strip
                    self.contact(px, py, "h" if v else "v")
                    c = R["Cnt.a_size"] / 2 + R["Cnt.c_activ_enc"]
                    need = kdb.Region(_centred(px, py, c, c))
                    if not (need - act).is_empty():
                        raise self.err(f"contact of {it.net} at ({px}, {py}) is not "
                                       f"enclosed by its Activ")
        if s.join:
            act.insert(self._neck(s))
        act.merge()
        bb = act.bbox()
        if bb.left < 0 or bb.right > um2dbu(self.width):
            raise self.err(f"strip {s.name} leaves the cell (0 .. {self.width})")
        if s.vertical:      # a vstrip's gate poly runs Gat.c past its band at both sides
            cap = R["Gat.c_endcap"]
            bands = [s.band(g.w) for g in s.items if g.kind == "gate"]
            if min(b[0] for b in bands) - cap < -1e-9 or \
                    max(b[1] for b in bands) + cap > self.width + 1e-9:
                raise self.err(f"strip {s.name}: its gate poly leaves the cell (0 .. {self.width})")
        # the rows of the template: N+ Activ keeps NW.d below the NWell; P+
        # Activ lies NW.c inside the NWell and pSD.c inside the pSD band
        tpl = self.tpl
        if s.mos == "nmos" and bb.top > um2dbu(tpl.nwell_y0 - R["NW.d_nactiv_space"]):
            raise self.err(f"nmos strip {s.name} reaches into the NWell or within NW.d of it")
        if s.mos == "pmos" and (bb.bottom < um2dbu(tpl.nwell_y0 + R["NW.c_pactiv_enc"])
                                or bb.top > um2dbu(tpl.psd_y1 - R["pSD.c_pactiv_enc"])):
            raise self.err(f"pmos strip {s.name} leaves the PMOS band (NW.c, pSD.c)")
        self.sh["Activ"].insert(act)

    def _gate(self, s: str) -> Item:
        it = self.item(s)
        if it.kind != "gate":
            raise self.err(f"{s} is not a gate")
        return it

    def _gate_band(self, ref: str) -> tuple:
        strip = self.strips[_REF.match(ref).group(1)]
        return strip.band(self._gate(ref).w)

    def _across(self, ref: str, s: str) -> float:
        """A coordinate across the strip of gate `ref`: y (x in a vstrip)."""
        return self.xcoord(s) if self._gate(ref).vertical else self.ycoord(s)

    # --- a vstrip joined to a diffusion of a strip above it -----------------------
    def _target(self, s: Strip) -> tuple:
        """(strip, index, item) that vstrip s joins; same net, a diffusion of a
        horizontal strip whose Activ lies above s."""
        m = _REF.match(s.join)
        if m.group(1) not in self.strips:
            raise self.err(f"join: no such strip {m.group(1)!r}")
        t = self.strips[m.group(1)]
        k = int(m.group(2))
        if t.vertical or k >= len(t.items) or t.items[k].kind != "diff":
            raise self.err(f"join: {s.join} is not a diffusion of a strip")
        if t.items[k].net != s.items[-1].net:
            raise self.err(f"join: {s.join} is net {t.items[k].net}, the vstrip ends "
                           f"in {s.items[-1].net}")
        return t, k, t.items[k]

    def _join_end(self, s: Strip):
        """Stretch the last (uncontacted) diffusion of vstrip s up to where the
        strip's gates leave room: Gat.c + Gat.d below the Activ of the joined
        diffusion, so that the neighbouring gates' poly keeps Gat.d from it."""
        t, k, it = self._target(s)
        neigh = [t.items[j] for j in (k - 1, k + 1) if 0 <= j < len(t.items)]
        bottom = min(t.band(g.w)[0] for g in neigh if g.kind == "gate")
        top = _r(bottom - R["Gat.c_endcap"] - R["Gat.d_to_activ"])
        last = s.items[-1]
        if top <= last.x0:
            raise self.err(f"join: the vstrip reaches {last.x0}, above {top} where it must end")
        last.x1 = top

    def _neck(self, s: Strip) -> kdb.Box:
        """The Activ from the top of vstrip s to the joined diffusion: as wide
        as that diffusion less Gat.d from each neighbouring gate."""
        t, k, it = self._target(s)
        lo = it.x0 + (R["Gat.d_to_activ"] if k > 0 else 0.0)
        hi = it.x1 - (R["Gat.d_to_activ"] if k < len(t.items) - 1 else 0.0)
        # the neck keeps within the band of the gate next to it (the last
        # one): wider, it would step the Activ beside that gate's end cap
        vlo, vhi = s.band(s.items[-2].w)
        lo, hi = max(lo, vlo), min(hi, vhi)
        if hi - lo + 1e-9 < R["Act.a_width"]:
            raise self.err(f"join: the neck to {s.join} is {_r(hi - lo)} wide, below Act.a")
        bottom = min(t.band(t.items[j].w)[0] for j in (k - 1, k + 1)
                     if 0 <= j < len(t.items) and t.items[j].kind == "gate")
        return _box(lo, s.items[-1].x1, hi, bottom)

    def _kw_poly(self, args):
        # poly GATE GATE: one poly column through two strips
        if len(args) != 2:
            raise self.err("expected 'poly GATE GATE'")
        a, b = self._gate(args[0]), self._gate(args[1])
        if (a.x0, a.x1, a.vertical) != (b.x0, b.x1, b.vertical):
            raise self.err("poly joins two gates at the same x (y in vstrips)")
        (alo, ahi), (blo, bhi) = self._gate_band(args[0]), self._gate_band(args[1])
        self.sh["GatPoly"].insert(_sbox(a.vertical, a.x0, min(ahi, bhi), a.x1, max(alo, blo)))

    def _reach(self, ref: str, y: float):
        """Extend a gate's poly from its Activ to height y (to x in a vstrip)."""
        it = self._gate(ref)
        lo, hi = self._gate_band(ref)
        if lo < y < hi:
            raise self.err(f"{ref}: {'x' if it.vertical else 'y'}={y} lies on the gate")
        self.sh["GatPoly"].insert(_sbox(it.vertical, it.x0, y, it.x1, hi if y > hi else lo))

    def _kw_pbar(self, args):
        # pbar GATE GATE|X Y [pad]: a poly bar at height Y joining two gates,
        # or running from a gate to x = X; a 'pad' bar is as tall as a poly
        # contact pad, to carry a contact
        if len(args) not in (3, 4) or (len(args) == 4 and args[3] != "pad"):
            raise self.err("expected 'pbar GATE GATE|X Y [pad]'")
        a = self._gate(args[0])
        if a.vertical:
            raise self.err("pbar joins gates of strips, not of vstrips")
        y = self.ycoord(args[2])
        h = R["Gat.a_width"] / 2 if len(args) == 3 else R["Cnt.a_size"] / 2 + R["Cnt.d_poly_enc"]
        if _REF.match(args[1]):
            b = self._gate(args[1])
            if b.vertical:
                raise self.err("pbar joins gates of strips, not of vstrips")
            x0, x1 = min(a.x0, b.x0), max(a.x1, b.x1)
            refs = args[:2]
        else:
            x = self.num(args[1], "x")
            if not 0 <= x <= self.width:
                raise self.err(f"poly bar end x={x} is outside the cell (0 .. {self.width})")
            x0, x1 = min(a.x0, x), max(a.x1, x)
            refs = args[:1]
        for ref in refs:
            self._reach(ref, y)
        self.sh["GatPoly"].insert(_box(x0, y - h, x1, y + h))

    def _kw_pcont(self, args):
        # pcont GATE Y [l|c|r] [h|v]: the gate's poly reaches a contact at Y
        usage = "expected 'pcont GATE Y [l|c|r] [h|v]'"
        if not 2 <= len(args) <= 4:
            raise self.err(usage)
        side, pad = "c", "h"
        for a in args[2:]:
            if a in ("l", "c", "r"):
                side = a
            elif a in ("h", "v"):
                pad = a
            else:
                raise self.err(usage)
        it = self._gate(args[0])
        if id(it) in self.pads:
            raise self.err(f"{args[0]} has a poly contact already")
        y = self._across(args[0], args[1])
        self._reach(args[0], y)
        shift = _r(R["Cnt.a_size"] / 2 + R["Cnt.d_poly_enc"] - (it.x1 - it.x0) / 2)
        x = _r(it.xc + {"l": -shift, "c": 0.0, "r": shift}[side])
        xy = _xy(it.vertical, x, y)
        self.poly_pad(*xy, pad)
        self.pads[id(it)] = xy

    def _kw_pcon(self, args):
        # pcon X,Y [h|v]: a poly contact on poly drawn by other statements
        if len(args) not in (1, 2) or (len(args) == 2 and args[1] not in ("h", "v")):
            raise self.err("expected 'pcon X,Y [h|v]'")
        x, y = self.point(args[0])
        h = R["Cnt.a_size"] / 2 + R["Cnt.d_poly_enc"]
        if self.sh["GatPoly"].interacting(kdb.Region(_centred(x, y, h, h))).is_empty():
            raise self.err(f"the poly contact at ({x}, {y}) touches no poly")
        self.poly_pad(x, y, args[1] if len(args) == 2 else "h")

    def _kw_m1(self, args):
        # m1 NET P P ...: a Metal1 wire along horizontal and vertical segments
        if len(args) < 3:
            raise self.err("expected 'm1 NET POINT POINT ...'")
        pts = [self.point(p) for p in args[1:]]
        w = R["M1.a_width"] / 2
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if x0 != x1 and y0 != y1:
                raise self.err(f"segment ({x0}, {y0}) -> ({x1}, {y1}) is not horizontal or vertical")
            self.sh["Metal1"].insert(_box(min(x0, x1) - w, min(y0, y1) - w,
                                          max(x0, x1) + w, max(y0, y1) + w))
        for x, _ in pts:
            if x - w < -1e-9 or x + w > self.width + 1e-9:
                raise self.err(f"wire of {args[0]} leaves the cell")

    def _kw_m2(self, args):
        # m2 NET P P ...: a Metal2 wire (a jumper inside the cell, Via1 at its ends)
        if len(args) < 3:
            raise self.err("expected 'm2 NET POINT POINT ...'")
        pts = [self.point(p) for p in args[1:]]
        w = R["M2.a_width"] / 2
        for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
            if x0 != x1 and y0 != y1:
                raise self.err(f"segment ({x0}, {y0}) -> ({x1}, {y1}) is not horizontal or vertical")
            self.sh["Metal2"].insert(_box(min(x0, x1) - w, min(y0, y1) - w,
                                          max(x0, x1) + w, max(y0, y1) + w))
        for x, _ in pts:
            if x - w < -1e-9 or x + w > self.width + 1e-9:
                raise self.err(f"Metal2 wire of {args[0]} leaves the cell")

    def _kw_via(self, args):
        # via X,Y [h|v]: a Via1 with its Metal1 and Metal2 landings (long side
        # horizontal, h, or vertical, v), to join an m2 wire to Metal1
        if len(args) not in (1, 2) or (len(args) == 2 and args[1] not in ("h", "v")):
            raise self.err("expected 'via POINT [h|v]'")
        x, y = self.point(args[0])
        v = R["V1.a_size"] / 2
        horiz = len(args) == 1 or args[1] == "h"
        half = v + max((R["V1.c1_m1_endenc"], M2_C1) if horiz else (R["V1.c_m1_enc"], M2_C))
        if x - half < -1e-9 or x + half > self.width + 1e-9:
            raise self.err(f"via at ({x}, {y}): a landing leaves the cell (0 .. {self.width})")
        self.sh["Via1"].insert(_centred(x, y, v, v))
        for layer, side, end in (("Metal1", R["V1.c_m1_enc"], R["V1.c1_m1_endenc"]),
                                 ("Metal2", M2_C, M2_C1)):
            self.sh[layer].insert(_centred(x, y, v + end, v + side) if horiz
                                  else _centred(x, y, v + side, v + end))

    def _kw_tie(self, args):
        # tie n | tie p: a full-width well tie under the VDD (n) or VSS (p) rail
        if args not in (["n"], ["p"]):
            raise self.err("expected 'tie n' or 'tie p'")
        W, tpl = self.width, self.tpl
        y = tpl.site_h if args[0] == "n" else 0.0
        h = tpl.rail_w / 2
        self.sh["Activ"].insert(_box(0, y - h, W, y + h))
        # the tie's Activ runs to the cell sides, so its well (NW.e) or its
        # implant (pSD.c1) reaches past them: at a row end nothing else does
        if args[0] == "p":
            e = R["pSD.c1_pactiv_enc_pwell"]
            self.sh["pSD"].insert(_box(-e, -tpl.tap_psd_half, W + e, tpl.tap_psd_half))
        else:
            e = R["NW.e_ntap_enc"]
            self.sh["NWell"].insert(_box(-e, tpl.nwell_y0, W + e, tpl.nwell_y1))
        ca, half = R["Cnt.a_size"], R["Cnt.a_size"] / 2
        pitch = ca + R["Cnt.b_space"]
        n = max(1, int((W - 2 * R["Cnt.c_activ_enc"] - ca) // pitch + 1))
        x0 = W / 2 - (n - 1) * pitch / 2
        for i in range(n):
            self.sh["Cont"].insert(_centred(x0 + i * pitch, y, half, half))

    def _kw_pin(self, args):
        # pin NAME X,Y [h|v]: a Via1 landing at a track crossing, marked as pin
        if len(args) not in (2, 3) or (len(args) == 3 and args[2] not in ("h", "v")):
            raise self.err("expected 'pin NAME POINT [h|v]'")
        name = args[0]
        if name in self.pins or name in ("VDD", "VSS") or not re.fullmatch(_NAME, name):
            raise self.err(f"pin {name} placed twice or not allowed")
        x, y = self.point(args[1])
        if (x, y) not in {(_r(px), _r(py)) for px, py in self.tpl.pin_access_points(self.width)}:
            raise self.err(f"pin {name} at ({x}, {y}) is not on a Metal1/Metal2 track crossing")
        v = R["V1.a_size"] / 2
        side, end = v + R["V1.c_m1_enc"], v + R["V1.c1_m1_endenc"]
        landing = _centred(x, y, end, side) if len(args) == 2 or args[2] == "h" \
            else _centred(x, y, side, end)
        self.sh["Metal1"].insert(landing)
        self.pins[name] = (x, y)
        self.pin_stmts.append((self.lineno, name, x, y))

    # --- template and pins ------------------------------------------------------
    def _template(self):
        W, H, tpl = self.width, self.tpl.site_h, self.tpl
        self.sh["prBoundary"].insert(_box(0, 0, W, H))
        for rail, y in (("VSS", 0.0), ("VDD", H)):
            box = _box(0, y - tpl.rail_w / 2, W, y + tpl.rail_w / 2)
            self.sh["Metal1"].insert(box)
            self.sh["Metal1.pin"].insert(box)
            self.labels.append(("Metal1.text", rail, _r(W / 2), y))
        self.sh["NWell"].insert(_box(0, tpl.nwell_y0, W, tpl.nwell_y1))
        self.sh["pSD"].insert(_box(0, tpl.psd_y0, W, tpl.psd_y1))
        for k in ("Metal1", "Metal2", "GatPoly", "Activ", "NWell", "pSD"):
            self.sh[k].merge()
        self.lineno = 0
        for layer, rule in (("Metal1", "M1.area"), ("Metal2", "M2.area"),
                            ("GatPoly", "Gat.area"), ("Activ", "Act.area")):
            for poly in self.sh[layer].each():
                if poly.area() * 1e-6 + 1e-9 < R[rule]:
                    b = poly.bbox()
                    raise StickError(f"{self.source}: {layer} shape at ({b.left / 1000}, "
                                     f"{b.bottom / 1000}) is smaller than {R[rule]} um2 ({rule})")

    def _pins(self):
        m1 = self.sh["Metal1"]
        for self.lineno, name, x, y in self.pin_stmts:
            shape = m1.interacting(kdb.Region(_centred(x, y, 0.001, 0.001)))
            rails = kdb.Region(_box(0, -1, self.width, self.tpl.rail_w / 2))
            rails.insert(_box(0, self.tpl.site_h - self.tpl.rail_w / 2, self.width, self.tpl.site_h + 1))
            if not shape.interacting(rails).is_empty():
                raise self.err(f"pin {name} touches a rail")
            self.sh["Metal1.pin"].insert(shape)
            self.labels.append(("Metal1.text", name, x, y))
        self.sh["Metal1.pin"].merge()


def compile_text(text: str, source: str = "<stick>") -> Compiled:
    return _Compiler(text, source).run()


def compile_file(path: str | Path) -> Compiled:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    return compile_text(path.read_text(), str(path))
