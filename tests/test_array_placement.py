"""The placement map of the drawn array (layout/cdac_array.py): unit counts,
dummy neighbours and common centroids, read without KLayout."""

import copy
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("cdac_array_layout", ROOT / "layout" / "cdac_array.py")
cdac = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cdac)

UNITS = {"C8": 256, "C7": 128, "C6": 64, "C5": 32, "C4": 16,
         "C3": 8, "C2": 4, "C1": 2, "C0": 1, "CD": 1}
DUMMY = "dummy"


def check(grid):
    """Assert the map's rules; grid[row][col] of group names or 'dummy'."""
    rows, cols = len(grid), len(grid[0])
    assert all(len(row) == cols for row in grid), "ragged map"
    names = {name for row in grid for name in row}
    assert names <= set(UNITS) | {DUMMY}, f"unknown names {names - set(UNITS) - {DUMMY}}"
    counts = {g: sum(row.count(g) for row in grid) for g in UNITS}
    assert counts == UNITS, f"units per group {counts}"
    # every active unit has four neighbours, active or dummy: none on the map's edge
    for r in range(rows):
        for c in range(cols):
            if grid[r][c] != DUMMY:
                assert 0 < r < rows - 1 and 0 < c < cols - 1, f"active unit ({r}, {c}) on the edge"
    # common centroid: C8..C2 point-symmetric about the centre, C1 a symmetric
    # pair, C0 and CD beside the centre; every centroid within half a pitch of it
    cy, cx = (rows - 1) / 2, (cols - 1) / 2
    for g in UNITS:
        cells = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == g]
        if g not in ("C0", "CD"):
            for r, c in cells:
                assert grid[rows - 1 - r][cols - 1 - c] == g, f"{g}: ({r}, {c}) has no mirror image"
        my = sum(r for r, _ in cells) / len(cells)
        mx = sum(c for _, c in cells) / len(cells)
        assert abs(my - cy) <= 0.5 and abs(mx - cx) <= 0.5, f"{g}: centroid ({my}, {mx}), centre ({cy}, {cx})"
    (r0, c0), = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] == "C0"]
    assert grid[rows - 1 - r0][cols - 1 - c0] == "CD", "C0 and CD are not each other's mirror images"


def test_the_drawn_map_holds():
    grid = cdac.placement()
    check(grid)
    assert len(grid) == 18 and len(grid[0]) == 34, "32 x 16 units and the ring"
    assert sum(row.count(DUMMY) for row in grid) == 2 * (34 + 18) - 4, "dummies: the ring alone"


def test_the_map_needs_no_klayout():
    assert "pya" not in vars(cdac), "layout/cdac_array.py imports KLayout at load time"


def test_every_row_fits_its_buses_in_the_pitch():
    grid = cdac.placement()
    for j in range(1, len(grid) - 1):
        ys = sorted(y for _, y in cdac.row_tracks(grid, j))
        assert all(b - a >= cdac.TRACK_W + 0.21 - 1e-9 for a, b in zip(ys, ys[1:])), f"row {j}: Metal3 space"
        # a row's tracks and the next row's stay apart by the Metal3 space too
        assert ys[-1] - ys[0] <= cdac.PITCH - cdac.TRACK_W - 0.21, f"row {j}: tracks span {ys[0]}..{ys[-1]}"


def test_c8_bus_runs_between_two_vss_tracks_in_every_row():
    grid = cdac.placement()
    for j in range(1, len(grid) - 1):
        tracks = sorted(cdac.row_tracks(grid, j), key=lambda t: t[1])
        names = [name for name, _ in tracks]
        k = names.index("C8")
        assert names[k - 1] == names[k + 1] == cdac.VSS, f"row {j}: {names}"
        # no other group's stub crosses C8's bus: every other track lies above the
        # Via4 (its stub runs upwards) and C8's stub (Via4 down to C8) ends below them
        c8_stub_top = cdac.MIM / 2 + cdac.V4 / 2 + 0.05
        others = [y for name, y in tracks if name not in ("C8", cdac.VSS)]
        assert all(y - cdac.TRACK_W / 2 > c8_stub_top for y in others), f"row {j}: {tracks}"


def test_c8_collector_lies_between_two_vss_collectors():
    k = cdac.LEFT.index("C8")
    assert cdac.LEFT.count("C8") == 1 and "C8" not in cdac.RIGHT
    assert cdac.LEFT[k - 1] == cdac.LEFT[k + 1] == cdac.VSS
    assert sorted(g for g in cdac.LEFT + cdac.RIGHT if g != cdac.VSS) == sorted(UNITS)


def test_a_unit_moved_from_c8_to_c7_fails():
    grid = copy.deepcopy(cdac.placement())
    r, c = next((r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == "C8")
    grid[r][c] = "C7"
    with pytest.raises(AssertionError, match="units per group"):
        check(grid)


def test_a_broken_symmetry_fails():
    grid = copy.deepcopy(cdac.placement())
    # swap a C6 unit with a neighbouring C8 unit: counts hold, symmetry does not
    r, c = next((r, c) for r, row in enumerate(grid) for c, g in enumerate(row)
                if g == "C6" and row[c + 1] == "C8")
    grid[r][c], grid[r][c + 1] = "C8", "C6"
    with pytest.raises(AssertionError, match="mirror image"):
        check(grid)


def test_an_active_unit_in_the_ring_fails():
    grid = copy.deepcopy(cdac.placement())
    r, c = next((r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == "C7" and r == 1)
    grid[0][c], grid[r][c] = "C7", DUMMY
    with pytest.raises(AssertionError, match="on the edge"):
        check(grid)


def test_an_offcentre_group_fails():
    grid = copy.deepcopy(cdac.placement())
    # move C0 and CD a column to the side (swap with their C8 neighbours): both
    # stay mirror images of each other but C0 leaves the centre by 1.5 pitches
    (r0, c0), = [(r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == "C0"]
    (rd, cd), = [(r, c) for r, row in enumerate(grid) for c, g in enumerate(row) if g == "CD"]
    assert grid[r0][c0 + 1] == "C8" and grid[rd][cd - 1] == "C8"
    grid[r0][c0], grid[r0][c0 + 1] = "C8", "C0"
    grid[rd][cd], grid[rd][cd - 1] = "C8", "CD"
    with pytest.raises(AssertionError, match="centroid"):
        check(grid)
