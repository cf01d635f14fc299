#!/usr/bin/env python3

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Case:
    def __init__(self, folder, name):
        self.path = Path(folder) / f"{name}.gds"
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, inside_well=False, contact=True):
        self.box(ACTIV, left, bottom, left + 1.0, bottom + 1.0)
        self.box(PSD, left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1)
        if contact:
            self.box(CONT, left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)
        if inside_well:
            self.box(NWELL, left - 1.0, bottom - 1.0, left + 2.0, bottom + 2.0)

    def write(self):
        self.layout.write(str(self.path))


def draw(folder):
    cases = {}

    def case(name):
        cases[name] = Case(folder, name)
        return cases[name]

    # LU.B
    # The tie spans 0 to 1 um in x and y, so an N+ edge at x = 1 + d lies d from it.
    c = case("lu_near")
    c.tie(0, 0)
    c.box(ACTIV, 2.0, 0.0, 20.9, 1.0)

    c = case("lu_far")
    c.tie(0, 0)
    c.box(ACTIV, 21.1, 0.0, 22.0, 1.0)

    c = case("lu_partly_far")
    c.tie(0, 0)
    c.box(ACTIV, 2.0, 0.0, 21.1, 1.0)

    # The far corner of a diagonal N+ square decides, at 19.37 um and 20.51 um.
    c = case("lu_diagonal_near")
    c.tie(0, 0)
    c.box(ACTIV, 13.7, 13.7, 14.7, 14.7)

    c = case("lu_diagonal_far")
    c.tie(0, 0)
    c.box(ACTIV, 14.5, 14.5, 15.5, 15.5)

    c = case("lu_tie_in_well")
    c.tie(0, 0, inside_well=True)
    c.box(ACTIV, 3.0, 0.0, 4.0, 1.0)

    c = case("lu_tie_without_contact")
    c.tie(0, 0, contact=False)
    c.box(ACTIV, 3.0, 0.0, 4.0, 1.0)

    c = case("lu_well_tap_far")  # N+ inside a well is a well tap, not a substrate N+ area
    c.tie(0, 0)
    c.box(NWELL, 29.0, -1.0, 32.0, 2.0)
    c.box(ACTIV, 30.0, 0.0, 31.0, 1.0)

    # METAL1
    # A wide line 0.32 um by 3 um and a minimum line beside it.
    for name, gap, run, width, below in [
        ("m1_spaced", 0.23, 3.0, 0.32, False),
        ("m1_close_above", 0.20, 3.0, 0.32, False),
        ("m1_close_below", 0.20, 3.0, 0.32, True),
        ("m1_short_run", 0.20, 0.9, 0.32, False),
        ("m1_run_over_1um", 0.20, 1.1, 0.32, False),
        ("m1_not_wide", 0.20, 3.0, 0.30, False),
    ]:
        c = case(name)
        c.box(METAL1, 0.0, 0.0, 3.0, width)
        if below:
            c.box(METAL1, 1.0, -gap - 0.16, 1.0 + run, -gap)
        else:
            c.box(METAL1, 1.0, width + gap, 1.0 + run, width + gap + 0.16)

    # A neighbour that jogs by 10 nm halfway keeps 1.8 um of run below 0.22 um in all.
    c = case("m1_jogged_neighbour")
    c.box(METAL1, 0.0, 0.0, 3.0, 0.32)
    c.box(METAL1, 0.5, 0.52, 1.4, 0.72)
    c.box(METAL1, 1.4, 0.53, 2.3, 0.73)

    # METAL3
    # Vertical lines this time, 0.40 um wide, with the neighbour on either side.
    for name, gap, left in [
        ("m3_spaced", 0.25, False),
        ("m3_close_right", 0.22, False),
        ("m3_close_left", 0.22, True),
    ]:
        c = case(name)
        c.box(METAL3, 0.0, 0.0, 0.40, 4.0)
        if left:
            c.box(METAL3, -gap - 0.20, 0.5, -gap, 3.5)
        else:
            c.box(METAL3, 0.40 + gap, 0.5, 0.40 + gap + 0.20, 3.5)

    # METAL2, WIDE AND LONG
    for name, gap, run in [
        ("m2_wide_spaced", 0.62, 12.0),
        ("m2_wide_close", 0.50, 12.0),
        ("m2_wide_short_run", 0.50, 9.5),
    ]:
        c = case(name)
        c.box(METAL2, 0.0, 0.0, 12.0, 10.5)
        c.box(METAL2, 0.0, 10.5 + gap, run, 10.5 + gap + 0.3)

    # TOPMETAL2
    for name, gap, run in [
        ("tm2_spaced", 5.2, 60.0),
        ("tm2_close", 4.0, 60.0),
        ("tm2_short_run", 4.0, 45.0),
    ]:
        c = case(name)
        c.box(TOPMETAL2, 0.0, 0.0, 6.0, 60.0)
        c.box(TOPMETAL2, 6.0 + gap, 0.0, 8.0 + gap, run)

    # BROKEN INPUTS
    c = case("empty_top")
    c.layout.create_cell("OTHER")
    other = c.layout.cell("OTHER")
    other.shapes(c.layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))

    for each in cases.values():
        each.write()

    valid = cases["m1_spaced"].path.read_bytes()
    (Path(folder) / "truncated.gds").write_bytes(valid[: len(valid) // 2])
    (Path(folder) / "garbled.gds").write_bytes(bytes((index * 97 + 13) % 256 for index in range(600)))


def vary(gds, top_name, folder):
    # Two faults made in a drawn cell: the substrate tie moved 30 um away from the row,
    # and a minimum Metal1 line 0.20 um below the lowest Metal1, the 0.6 um VSS rail.
    for name in ("far_tie", "close_rail"):
        layout = db.Layout()
        layout.read(gds)
        top = layout.cell(top_name)
        if name == "far_tie":
            # Everything drawn wholly below the devices holds the tie, so it all moves.
            lowest = min(instance.dbbox().bottom for instance in top.each_inst())
            for index in layout.layer_indexes():
                shapes = top.shapes(index)
                for shape in list(shapes.each()):
                    if shape.dbbox().top < lowest:
                        shape.transform(db.DTrans(0, -30.0))
        else:
            bottom = db.Region(top.begin_shapes_rec(layout.layer(*METAL1))).bbox().to_dtype(layout.dbu).bottom
            index = layout.layer(*METAL1)
            top.shapes(index).insert(db.DBox(0.0, bottom - 0.36, 3.0, bottom - 0.2))
        layout.write(str(Path(folder) / f"{top_name}_{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) == 2:
        draw(sys.argv[1])
    elif len(sys.argv) == 4:
        vary(*sys.argv[1:])
    else:
        sys.exit("usage: layout_cases.py FOLDER | layout_cases.py GDS TOP FOLDER")
