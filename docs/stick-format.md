# The Iltri stick-diagram format

Every cell's layout source is a text stick diagram, `cells/<name>/<name>.stick`
(Iltri specification, section 3, item 2). `iltri/stick.py` compiles it to
klayout.db polygons on the kit's layers (`iltri.tech.LAYERS`);
`python3 -m iltri.layout` writes the GDS files from it.

The writer says what goes where: diffusion strips with their gates and
source/drain nets, poly joins and poly contacts, Metal1 wires along the tracks,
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
| gate poly: L (default Gat.a) by W plus Gat.c end caps | rules |
| contacts Cnt.a square; on Activ enclosed Cnt.c; on poly a Cnt.a + 2 Cnt.d square pad | rules |
| Metal1 pad over every contact: M1.a wide with M1.c1 end caps | rules |
| Via1 landing at every pin: V1.a + V1.c on two sides, + V1.c1 on the other two | rules |
| Metal1 wires M1.a wide, ends extended by half the width | rules |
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
  inside the NWell and pSD.c inside the pSD band.

`poly G1 G2`
: one poly column through two gates at the same x (an inverter's gate through
  the NMOS and the PMOS row).

`pbar G1 G2|X Y [pad]`
: a horizontal poly bar at height Y joining two gates (each gate's poly is
  extended to it); `pad` makes the bar as tall as a poly contact pad, so that
  a contact can sit anywhere along it.
  With a number X in place of the second gate, the bar runs from the gate to
  x = X (inside the cell), to be joined there by a poly contact or another
  gate's poly.

`pcont G Y [l|c|r] [h|v]`
: the gate's poly is extended to a contact at height Y. The pad is centred on
  the gate (`c`) or flush with its left (`l`) or right (`r`) edge; its Metal1
  has end caps left and right (`h`, default) or above and below (`v`).

`pcon X,Y [h|v]`
: a poly contact on poly drawn by other statements (a bar).

`m1 NET P1 P2 ...`
: a Metal1 wire through the points, each segment horizontal or vertical. NET
  documents the net; LVS checks the connections.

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

Unknown statements, wrong arguments, off-grid numbers, tracks out of range,
references to missing strips, items or poly contacts, diffusions shorter than
the rule minimum, contacts outside their Activ, strips outside the cell or
their row band, wires leaving the cell, pins off the access grid or on a rail,
and Metal1, GatPoly or Activ shapes below their minimum area (M1.d, Gat.e,
Act.d) are errors with the file name and, where there is one, the line.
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
between the rows.)
