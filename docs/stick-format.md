# The Iltri stick-diagram format

Every cell's layout source is a text stick diagram, `cells/<name>/<name>.stick`
(Iltri specification, section 3, item 2). `iltri/stick.py` compiles it to
klayout.db polygons on the kit's layers (`iltri.tech.LAYERS`);
`python3 -m iltri.layout` writes the GDS files from it.

The writer says what goes where: diffusion strips (horizontal, or vertical
with horizontal gates) with their gates and source/drain nets, poly joins and
poly contacts, Metal1 wires along the tracks, Metal2 jumpers with their Via1,
well ties and pins. The compiler derives every rule-driven size from
`iltri.tech` (the kit's rules and the template), so that a stick file holds
positions and nets only, never a rule value:

| drawn by the compiler | from |
|---|---|
| prBoundary (0,0)-(W, 5.04), W = sites x 0.48 | template |
| VDD and VSS Metal1 rails, 0.30 wide, centred on y = 0 and y = 5.04, over the full width, with Metal1.pin shapes and VDD/VSS labels | template |
| NWell 2.52 .. 5.43 and pSD 2.52 .. 4.86 over the full width | template |
| diffusion lengths: contacted end Cnt.c + Cnt.a + Cnt.f, contacted middle 2 Cnt.f + Cnt.a, uncontacted middle Gat.b | rules |
| Activ of each device at its W; where two neighbouring gates differ in W, the wider Activ starts Gat.d away from the narrower gate | rules |
| gate poly: L (default Gat.a) by W plus Gat.c end caps (above and below the Activ in a strip, left and right of it in a vstrip) | rules |
| contacts Cnt.a square; on Activ enclosed Cnt.c; on poly a Cnt.a + 2 Cnt.d square pad | rules |
| Metal1 pad over every contact: M1.a wide with M1.c1 end caps (on a diffusion: across the strip, so above and below in a strip, left and right in a vstrip) | rules |
| joined vstrip: its last diffusion up to Gat.c + Gat.d below the joined diffusion's gates' Activ; an Activ neck from there to that Activ, as wide as the joined diffusion less Gat.d at each neighbouring gate, within the vstrip's band, at least Act.a | rules |
| Via1 landing at every pin: V1.a + V1.c on two sides, + V1.c1 on the other two | rules |
| `via`: Via1 V1.a square; Metal1 landing V1.a + V1.c on two sides, + V1.c1 on the other two; Metal2 landing V1.a + M2.c (0.005) on two sides, + M2.c1 (0.05) on the other two | rules (M2.c, M2.c1: the kit's values, written in `iltri/stick.py` until `iltri.tech` holds them) |
| Metal1 wires M1.a wide, ends extended by half the width | rules |
| Metal2 wires M2.a wide, ends extended by half the width | rules |
| well ties: full-width Activ the rail's height under the rail, contacts at Cnt.a + Cnt.b pitch; ptap with its pSD patch (template) | rules, template |

## Coordinates

All lengths are micrometres. Every number must lie on the kit's 0.005 um grid;
an off-grid number is an error naming the file and line. A y coordinate may be
written as a Metal1 track, `tK`, meaning y = K x 0.42 (K = 1 .. 11; tracks 0
and 12 lie under the rails). Metal2 tracks (the pin access grid) lie at
x = 0.24 + 0.48 j.

A point is `X,Y`, where X is a number or an item reference and Y a number, a
track or an item reference; or a bare item reference, meaning that item's
contact. An item reference `S.k` names item k (counted from 0) of strip S: for
a contacted diffusion its (first) contact, for a gate its poly contact (the
`pcont` must come before the use).

## Statements

One statement a line; `#` starts a comment. The first statement is `cell`.

`cell NAME sites N`
: the cell's name (must equal the folder name) and its width in sites.

`strip S nmos|pmos x=X y0=Y|y1=Y w=W [l=L] : ITEMS`
: a diffusion strip starting at x = X, its devices bottom-aligned at y0 (or
  top-aligned at y1), default gate width W and length L. ITEMS alternate
  diffusions and gates, starting and ending with a contacted diffusion:
  - `NET` a contacted source/drain; `NET:LEN` with a length longer than the
    minimum; `NET@Y` or `NET@Y1,Y2` with the contact centre(s) (default: the
    middle of the narrower neighbouring gate). A contact sits at the outer end
    of an end diffusion and in the middle of a middle one.
  - `(NET)` an uncontacted internal node of a series stack.
  - `[NET]` a gate on net NET at the strip's W; `[NET:W]` with its own W;
    `[NET:W:L]` with its own W and L (L at least Gat.a; the weak keepers of
    the DR-SLG gates use it).
  An nmos strip must end NW.d below the NWell; a pmos strip must lie NW.c
  inside the NWell and pSD.c inside the pSD band. A strip's Activ must lie
  inside the cell (0 .. W). An option other than those shown, or one given
  twice, is an error (`bad strip option`); so is a strip without x=, w= and
  exactly one of y0= / y1=.

`vstrip S nmos|pmos y=Y x0=X|x1=X w=W [l=L] [join=T.k] : ITEMS`
: a vertical strip: the same ITEMS, running upwards from y = Y, its gates
  horizontal (a gate is W wide in x and L tall in y); its devices are
  left-aligned at x0 (or right-aligned at x1). Every length along the strip
  (the diffusion lengths, `NET:LEN`, L) is taken in y, every position across
  it in x: `NET@X` or `NET@X1,X2` gives the contact centres' x, and the
  contact pads' end caps point left and right. The compiler draws a vstrip
  with the same rules and checks as a strip (the row band in y, the cell in
  x: the Activ only, see the note under *Checks*). Its options are y=, w=,
  l=, exactly one of x0= / x1=, and join=; any other option (a strip's x=,
  y0=, y1=), one given twice, or a join= that is not an item reference, is a
  `bad strip option`; a vstrip without y=, w= and exactly one of x0= / x1= is
  an error.
  `join=T.k` joins the vstrip's last diffusion to diffusion k of strip T
  above it (T a strip, not a vstrip, written before the vstrip). That last
  diffusion must then be uncontacted, `(NET)`, on the same net as T.k; its
  length is set by the compiler (a length written on it is not used): it
  reaches up to Gat.c + Gat.d below the lowest Activ of T.k's neighbouring
  gates, so that their poly end caps keep Gat.d from it. From there an Activ
  neck runs up to that Activ: as wide as T.k less Gat.d at each neighbouring
  gate of T.k (none at an end of T), cut to the x band of the vstrip's widest
  gate. Errors: `join: no such strip` (T not written yet), `join: T.k is not
  a diffusion of a strip` (a gate, an item that does not exist, or an item
  of a vstrip), `join: T.k is net ..., the vstrip ends in ...`, `the last
  diffusion of a joined vstrip is uncontacted`, `join: the vstrip reaches
  ..., above ... where it must end` (the vstrip's last gate reaches that
  height or above it: at the limit the last diffusion is one grid step long),
  and `join: the neck to T.k is ... wide, below Act.a`. Without join= the
  last diffusion must be contacted, as in a strip; the first always must.
  The spacing of the vstrip's own gates to T's gates is left to the kit's DRC.

`poly G1 G2`
: one poly column through two gates at the same x (an inverter's gate through
  the NMOS and the PMOS row). Two gates of vstrips at the same y are joined
  by a horizontal poly in the same way; a gate of a strip and a gate of a
  vstrip cannot be joined by `poly` (`poly joins two gates at the same x (y
  in vstrips)`).

`pbar G1 G2|X Y [pad]`
: a horizontal poly bar at height Y joining two gates (each gate's poly is
  extended to it); `pad` makes the bar as tall as a poly contact pad, so that
  a contact can sit anywhere along it.
  With a number X in place of the second gate, the bar runs from the gate to
  x = X (inside the cell), to be joined there by a poly contact or another
  gate's poly. Both gates are gates of strips; a gate of a vstrip is an
  error (`pbar joins gates of strips, not of vstrips`). A bar to x = X can
  end on the poly end cap of a vstrip's gate instead (in
  `iltri_slg_facarry_x1`, BF runs from a gate of strip L to x = 6.72, where
  the end cap of vstrip B00's gate begins, at that gate's centre height).

`pcont G Y [l|c|r] [h|v]`
: the gate's poly is extended to a contact at height Y. The pad is centred on
  the gate (`c`) or flush with its left (`l`) or right (`r`) edge; its Metal1
  has end caps left and right (`h`, default) or above and below (`v`).
  For a gate of a vstrip the coordinate is an x (a number or an item
  reference, not a track): the poly runs sideways to a contact at x = Y, and
  `l` / `r` shift the pad down / up along the gate. A coordinate within the
  gate's Activ band is an error (`G: y=... lies on the gate`, `x=...` for a
  vstrip).

`pcon X,Y [h|v]`
: a poly contact on poly drawn by other statements (a bar).

`m1 NET P1 P2 ...`
: a Metal1 wire through the points, each segment horizontal or vertical. NET
  documents the net; LVS checks the connections.

`m2 NET P1 P2 ...`
: a Metal2 wire through the points, M2.a wide, each segment horizontal or
  vertical, ends extended by half the width; a jumper inside the cell, with
  a `via` where it meets Metal1. As for `m1`, NET documents the net; LVS
  checks the connections. Errors: fewer than two points, a segment that is
  neither horizontal nor vertical, and a point whose wire (x +- M2.a/2) leaves
  the cell in x (`Metal2 wire of NET leaves the cell`); every merged Metal2
  shape (wires and via landings together) must reach M2.area (checked after
  the whole file is read).
  Metal2 in a cell carries internal nets and supplies only; pins stay on
  Metal1. The compiler does not check the net of an `m2` statement: the
  cells that use Metal2 hold to it (`iltri_slg_facarry_x1`: the internal
  nets P1, P0 and M, and VSS and VDD; `iltri_stagectl_x1`: the internal nets
  A, C and GB, and VSS and VDD). The reason
  is the LEF: a pin is the Metal1 shape under its `pin` statement; the LEF
  step writes every Metal2 shape as an obstruction (OBS); and the antenna
  areas of each pin follow its net through Metal1, Cont, GatPoly and Activ
  only (`iltri.antenna` connects neither Via1 nor Metal2), so the gates and
  diffusions of a pin net beyond a Metal2 jumper would be left out of the
  pin's ANTENNAGATEAREA and ANTENNADIFFAREA.

`via P [h|v]`
: a Via1 at P (any point: it need not be a track crossing) with a Metal1 and
  a Metal2 landing, both with their long side horizontal (`h`, default) or
  vertical (`v`): V1.a + V1.c / V1.c1 on Metal1, V1.a + M2.c / M2.c1 on
  Metal2. It joins an `m2` wire to the Metal1 under it. Its landings alone are
  below M1.area and M2.area.
  Errors: a missing or extra argument, or a pad letter other than h or v
  (`expected 'via POINT [h|v]'`), and an off-grid point.

`tie n` / `tie p`
: a well tie under the VDD rail (ntap, inside the NWell, outside pSD) or under
  the VSS rail (ptap, in a pSD patch of +-0.27 about y = 0), contacted to the
  rail. Its NWell (NW.e) or pSD (pSD.c1) reaches past the cell sides, since
  the tie's Activ runs to them.

`pin NAME P [h|v]`
: a pin at P, which must be a Metal1-track / Metal2-track crossing. The
  compiler adds a Via1 landing there (long side horizontal, `h`, or vertical,
  `v`); the merged Metal1 shape under P becomes the pin (Metal1.pin 8/2) and
  gets the label (Metal1.text 8/25). A pin may not touch a rail. VDD and VSS
  are the rails and are never written.

## Checks made by the compiler

Unknown statements, wrong arguments or strip options, off-grid numbers,
tracks out of range, references to missing strips, items or poly contacts,
diffusions shorter than the rule minimum, gates shorter than Gat.a, contacts
outside their Activ, strips and vstrips whose Activ leaves the cell or their
row band, a vstrip's join (its target, net, room for its last diffusion and
the neck's width, see `vstrip`), a `poly` between a strip's and a vstrip's
gate, a `pbar` on a vstrip's gate, Metal1 and Metal2 wires leaving the cell
in x, pins off the access grid or on a rail, and Metal1, Metal2, GatPoly or
Activ shapes below their minimum area (M1.d, M2.area, Gat.e, Act.d) are
errors with the file name and, where there is one, the line (the area checks
run after the whole file is read and name the lower left corner of the
shape's bounding box).
Not checked by the compiler: that a vstrip's poly end caps or a `via`'s
landings stay inside the cell (the cell check of a strip or vstrip reads its
Activ only; `via` checks no position), that a wire stays inside the cell in
y, that an nmos strip or vstrip stays above y = 0 (the row band check of an
nmos strip reads its top only), and the net of an `m2` wire.
The layout step also refuses a stick file whose cell name or pins differ from
the cell's `.py` (NAME, PORTS). Spacing, enclosure and connectivity are left to
the kit's DRC and LVS (Iltri specification, section 4).

## Example

```
cell example_inv sites 3
strip N nmos x=0.20 y0=1.47 w=0.74 : VSS@t4 [A] Y@t4
strip P pmos x=0.20 y0=3.21 w=1.12 : VDD [A] Y
poly N.1 P.1
pcont N.1 t2 r v
m1 A N.1 N.1,t1
pin A 0.72,t2 v
m1 Y N.2 P.2
pin Y 0.72,t5 v
m1 VSS N.0 N.0,0
m1 VDD P.0 P.0,5.04
```

(An illustration of the statements: it compiles, but it is not a library cell
and the kit's DRC and LVS have not been run on it. The library's cells are the
worked examples: `cells/iltri_slg_and2_x1/iltri_slg_and2_x1.stick` shows
strips with mixed widths, poly bars, offset poly contacts and the routing
between the rows; `cells/iltri_slg_facarry_x1/iltri_slg_facarry_x1.stick`
shows vstrips joined to the row above them, Metal2 jumpers and vias.)
