"""cdac_array: one side of Nakvel's CDAC, 512 active 2.5 x 2.5 um cap_cmim units and a ring of dummies.

The placement map (placement()) is plain Python and imports without KLayout;
drawing needs KLayout's kit PCells (run under `klayout -zz -r`, see `make layout`).
Via4 is kept 0.81 um off every MIM (Magic's MIM.i for this kit; KLayout's deck
has no such rule), so each active plate grows a tongue that holds it. C8's bus,
which follows the input through the full range's track, runs between vss tracks
and vss collectors, and Metal5 strips on vss lie between the rows' plates: the
buses that the full range holds at VMID see little of it.
"""

import os

# --- the placement map -------------------------------------------------------
GROUPS = ["C8", "C7", "C6", "C5", "C4", "C3", "C2", "C1", "C0", "CD"]
DUMMY = "dummy"
INNER_X, INNER_Y = 32, 16          # 512 cells, all active: no inner dummy
NX, NY = INNER_X + 2, INNER_Y + 2  # plus the ring of dummies


def _dither(x, y):
    """Bayer-matrix rank of inner cell (x < 32, y < 8): its low bits alternate fastest in space."""
    rank, bit = 0, 0
    for i in range(5):
        pair = [(x >> i) & 1 ^ (y >> i) & 1, (y >> i) & 1] if i < 3 else [(x >> i) & 1]
        for b in pair:
            rank |= b << bit
            bit += 1
    return rank


def placement():
    """Grid of group names, grid[row][col], row 0 at the bottom, the ring included.

    The upper inner half is ranked by a dither matrix whose origin sits at the
    array's centre; rank m with k trailing zeros goes to C(8-k), m = 128 to C1,
    m = 0 to C0; each cell's point reflection about the centre gets the same
    group (CD for C0's), so C8..C1 are point-symmetric and C0, CD meet at the centre.
    """
    grid = [[DUMMY] * NX for _ in range(NY)]
    for y in range(INNER_Y // 2):
        for x in range(INNER_X):
            rank = _dither(x, y)
            col = (x + INNER_X // 2) % INNER_X
            row = y + INNER_Y // 2
            if rank == 0:
                group, mirror = "C0", "CD"
            else:
                zeros = (rank & -rank).bit_length() - 1
                group = mirror = "C1" if zeros == 7 else f"C{8 - zeros}"
            grid[row + 1][col + 1] = group
            grid[INNER_Y - row][INNER_X - col] = mirror
    return grid


# --- geometry, um ----------------------------------------------------------------
PITCH = 5.0      # plate 0.6 + MIM 2.5 + 1.3 (margin and Via4 tongue) + 0.6 gap; TM1 straps 2.48 apart (TM1.b 1.64)
MIM = 2.5        # unit: 9.8 fF, sigma 0.40 % (kit: 1 %*um/sqrt(A))
M5_ENC = 0.6     # the PCell's Metal5 plate around its MIM (MIM.c)
TM1_LO, TM1_HI = -0.01, 2.51   # the PCell's TopMetal1 pad over its MIM
TONGUE = 3.8     # plate's right edge: holds the Via4 0.81 off the MIM and the stub's shield gap
V4, V3 = 0.19, 0.19
V4_X = MIM + 0.81 + V4 / 2     # Via4 centre in the tongue
TRACK_W, TRACK_PITCH = 0.24, 0.45   # Metal3 buses under a row's plates (M3 space 0.21)
# C8's bus follows the input in the full range's track while the other buses sit at
# VMID through small switches: it runs below the plate's Via4 between two vss tracks,
# the others above the Via4, so no stub crosses another group's bus
C8_Y = 0.17                      # C8's track
C8_VSS = 0.9                     # its vss tracks this far off: 0.66 gaps, 1.36 pF to vss (1.83 pF with 0.21 gaps)
OTHERS_Y0 = 1.62                 # the other groups' tracks, clear of C8's stub (which ends at 1.395)
STUB_W = 0.26    # Metal4 stub from a plate's Via4 to its group's Metal3 bus
SHIELD_GAP = 0.25              # Metal4 shield to stub or collector (wide metal: 0.24)
COLL_W, COLL_PITCH, COLL_X0 = 0.26, 0.5, 0.25      # Metal4 collectors under a ring column
VSS = "vss"
# C8's collector runs innermost between two vss collectors: C8's tracks cross no
# other group's collector and no other collector runs beside C8's
LEFT = ["C6", "C4", "C2", "C0", VSS, "C8", VSS]   # under the left ring column, left to right
RIGHT = ["C7", "C5", "C3", "C1", "CD"]  # and under the right one
TV1, TV2 = 0.42, 0.9
STRAP_END = PITCH - MIM - M5_ENC  # strap beyond the end rows' MIMs, as far as between rows: edge units alike
RING_SHIFT = 1.1  # ring rows this much further out, so the strap ends keep 1.64 (TM1.b) from their pads
STRIP_GAP = 0.3  # Metal5 vss strip between rows to the plates (Mn.e 0.24 beside wide metal)
BUS_W = 2.0      # TopMetal2 bus across the middle (TM2.a), TopVia2 on every strap

LAYERS = {"Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0)}
TEXT = {"Metal4": (50, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def row_slots(grid, j):
    """Slot of each group present in row j other than C8: its place above the Via4."""
    present = [g for g in GROUPS if g in grid[j] and g != "C8"]
    return {g: s for s, g in enumerate(present)}


def row_tracks(grid, j):
    """[(name, y)] of row j's Metal3 tracks, y from the row's plate edge: C8's with a
    vss track below and above it, then the other groups' above the Via4."""
    tracks = []
    if "C8" in grid[j]:
        tracks += [(VSS, C8_Y - C8_VSS), ("C8", C8_Y), (VSS, C8_Y + C8_VSS)]
    tracks += [(g, OTHERS_Y0 + s * TRACK_PITCH) for g, s in row_slots(grid, j).items()]
    return tracks


def draw(out):
    import pya

    grid = placement()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("cdac_array")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{MIM}u", "l": f"{MIM}u"})
    if unit is None:
        raise RuntimeError("cdac_array.py: the kit's cmim PCell did not load (KLAYOUT_PATH?)")
    layer = {name: layout.layer(*ln) for name, ln in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))

    def square(name, cx, cy, size):
        box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(name, text, x, y):
        top.shapes(layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))

    # every cell, active or dummy, is the same PCell unit; row y of each grid row
    row_y = [-RING_SHIFT] + [j * PITCH for j in range(1, NY - 1)] + [(NY - 1) * PITCH + RING_SHIFT]
    for y in row_y:
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(0, y), pya.DVector(PITCH, 0),
                                      pya.DVector(0, 0), NX, 1))
    xmax, ybot, ytop = (NX - 1) * PITCH, row_y[0], row_y[-1]
    coll_x = [COLL_X0 + k * COLL_PITCH for k in range(len(LEFT))]
    collector = {g: x for g, x in zip(LEFT, coll_x) if g != VSS}
    collector |= {g: xmax + COLL_X0 + k * COLL_PITCH for k, g in enumerate(RIGHT)}
    vss_coll = [x for g, x in zip(LEFT, coll_x) if g == VSS]
    # a bus runs from its collector to its farthest unit's Via3 and no further:
    # the left groups' stop short of the right collectors and start at their own
    last_via = (NX - 2) * PITCH + V4_X + V3 / 2 + 0.05
    first_via = PITCH + V4_X - V3 / 2 - 0.05
    track_x = {g: (collector[g] - V3 / 2 - 0.05, last_via) for g in LEFT if g != VSS}
    track_x |= {g: (first_via, xmax + MIM) for g in RIGHT}
    track_x[VSS] = (min(vss_coll) - COLL_W / 2 - 0.05, last_via + 0.3)   # past C8's both ends
    yv = MIM / 2                   # the Via4's centre over the plate's edge

    # active units: plate tongue, Via4, Metal4 stub from the Via4 to its group's
    # bus alone, Via3 on that bus
    holes = []
    for j in range(1, NY - 1):
        tracks = row_tracks(grid, j)
        where = {g: y for g, y in tracks if g != VSS}
        y0 = row_y[j]
        for i in range(1, NX - 1):
            x0 = i * PITCH
            ys = where[grid[j][i]]
            lo, hi = min(ys - V3 / 2, yv - V4 / 2) - 0.05, max(ys + V3 / 2, yv + V4 / 2) + 0.05
            stub = pya.DBox(x0 + V4_X - STUB_W / 2, y0 + lo, x0 + V4_X + STUB_W / 2, y0 + hi)
            box("Metal5", x0 + MIM, y0 - M5_ENC, x0 + TONGUE, y0 + MIM + M5_ENC)
            square("Via4", x0 + V4_X, y0 + yv, V4)
            top.shapes(layer["Metal4"]).insert(stub)
            square("Via3", x0 + V4_X, y0 + ys, V3)
            holes.append(stub.enlarged(SHIELD_GAP, SHIELD_GAP))
        # the row's buses and their collector vias; the vss tracks go up into the
        # shield between the stubs and into the vss collectors
        for g, y in tracks:
            x1, x2 = track_x[g]
            box("Metal3", x1, y0 + y - TRACK_W / 2, x2, y0 + y + TRACK_W / 2)
            if g == VSS:
                for x in vss_coll:
                    square("Via3", x, y0 + y, V3)
                for i in range(1, NX - 1):
                    square("Via3", i * PITCH + MIM / 2, y0 + y, V3)
            else:
                square("Via3", collector[g], y0 + y, V3)
    for g, x in collector.items():
        box("Metal4", x - COLL_W / 2, ybot, x + COLL_W / 2, ytop + MIM)
        label("Metal4", g.replace("C", "b").lower(), x, ybot + MIM / 2)
    for x in vss_coll:
        box("Metal4", x - COLL_W / 2, ybot, x + COLL_W / 2, ytop + MIM)

    # Metal4 shield on vss over the buses wherever no plate covers them (the
    # gaps between plates), open around each stub; tied up into the ring's plates
    left = coll_x[-1] + COLL_W / 2 + SHIELD_GAP
    right = collector[RIGHT[0]] - COLL_W / 2 - SHIELD_GAP
    shield = pya.Region(pya.DBox(left, ybot + 0.2, right, ytop + MIM - 0.2).to_itype(layout.dbu))
    shield -= pya.Region([h.to_itype(layout.dbu) for h in holes])
    top.shapes(layer["Metal4"]).insert(shield)
    for i in range(1, NX - 2):
        square("Via4", i * PITCH + MIM + (PITCH - MIM) / 2, ybot + 0.5, V4)
        square("Via4", i * PITCH + MIM + (PITCH - MIM) / 2, ytop + MIM - 0.5, V4)

    # Metal5 on vss across the array between rows, joined to the ring's plates:
    # it shields a unit's plate from the plates of the row above and below
    for y, above in zip(row_y[1:-2], row_y[2:-1]):
        box("Metal5", 0.0, y + MIM + M5_ENC + STRIP_GAP, xmax + MIM, above - M5_ENC - STRIP_GAP)

    # top plate: a TopMetal1 strap per column over the active units, reaching as
    # far past the end rows as between rows; a TopMetal2 bus joins the straps
    # across the middle and leaves over the ring
    yc = (ybot + ytop + MIM) / 2
    for i in range(1, NX - 1):
        x0 = i * PITCH
        box("TopMetal1", x0 + TM1_LO, row_y[1] - STRAP_END, x0 + TM1_HI, row_y[-2] + MIM + STRAP_END)
        square("TopVia2", x0 + MIM / 2, yc, TV2)
    xend = xmax + MIM + M5_ENC + 2.0
    box("TopMetal2", PITCH + TM1_LO, yc - BUS_W / 2, xend, yc + BUS_W / 2)
    label("TopMetal2", "top", xend - 1.0, yc)

    # dummy ring: pads and plates joined into one ring each on vss, one TopVia1 a
    # dummy in the gap beside it
    for lo, hi, span in ((TM1_LO, TM1_HI, "TopMetal1"), (-M5_ENC, MIM + M5_ENC, "Metal5")):
        box(span, lo, ybot + lo, xmax + hi, ybot + hi)
        box(span, lo, ytop + lo, xmax + hi, ytop + hi)
        box(span, lo, ybot + lo, hi, ytop + hi)
        box(span, xmax + lo, ybot + lo, xmax + hi, ytop + hi)
    for i in range(NX - 1):
        square("TopVia1", i * PITCH + (MIM + PITCH) / 2, ybot + MIM / 2, TV1)
        square("TopVia1", i * PITCH + (MIM + PITCH) / 2, ytop + MIM / 2, TV1)
    for y, above in zip(row_y, row_y[1:]):
        square("TopVia1", MIM / 2, (y + MIM + above) / 2, TV1)
        square("TopVia1", xmax + MIM / 2, (y + MIM + above) / 2, TV1)
    label("TopMetal1", "vss", MIM / 2, ybot + MIM / 2)

    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    return top.dbbox()


if __name__ == "__main__":
    bbox = draw(os.path.join("build", "layout", "cdac_array.gds"))
    print(f"cdac_array: {NX} x {NY} units, {bbox.width():.2f} x {bbox.height():.2f} um")
