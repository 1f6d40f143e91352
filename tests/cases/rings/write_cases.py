# Writes the guard-ring deck's test layouts, one GDS a case, into the folder given as -rd out=DIR.
#
#   klayout -b -r tests/cases/rings/write_cases.py -rd out=DIR
#
# Each file's top cell has the file's base name. Groups are drawn here with
# plain boxes, not with the generator under test. Units are nm.

import os

import klayout.db as db

NWELL, DIFF, TAP, POLY, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (66, 20), (93, 44), (94, 20)

WIDTH = 1000
LENGTH = 500
REGION = 500
IMPLANT = 125
WELL = 180
TAP_WIDTH = 290
CLEARANCE = 600
GRID = 5


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def group(cell, kind, x, y, fingers=3):
    """A row of fingers on one diffusion strip; returns the diffusion box."""
    length = fingers * LENGTH + (fingers + 1) * REGION
    box(cell, DIFF, x, y, x + length, y + WIDTH)
    for i in range(fingers):
        gx = x + REGION + i * (LENGTH + REGION)
        box(cell, POLY, gx, y - 150, gx + LENGTH, y + WIDTH + 150)
    implant = PSDM if kind == "pfet" else NSDM
    box(cell, implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + WIDTH + IMPLANT)
    if kind == "pfet":
        box(cell, NWELL, x - WELL, y - WELL, x + length + WELL, y + WIDTH + WELL)
    return db.Box(x, y, x + length, y + WIDTH)


def frame(cell, layer, inner, width, gap=0):
    """Four sides around `inner`; `gap` shortens the right side at its top."""
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    box(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    box(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    box(cell, layer, x0 - width, y0, x0, y1)
    box(cell, layer, x1, y0, x1 + width, y1 - gap)


def ring(cell, tap, around, gap=0):
    """A tap ring around the box `around`; an n-tap ring carries its own n-well frame."""
    inner = db.Box(around.left - CLEARANCE, around.bottom - CLEARANCE, around.right + CLEARANCE, around.top + CLEARANCE)
    frame(cell, TAP, inner, TAP_WIDTH, gap)
    implant = NSDM if tap == "n" else PSDM
    frame(cell, implant, inner.enlarged(-IMPLANT, -IMPLANT), TAP_WIDTH + 2 * IMPLANT)
    if tap == "n":
        frame(cell, NWELL, inner.enlarged(-WELL, -WELL), TAP_WIDTH + 2 * WELL)


def write(name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell)
    layout.write(os.path.join(out, f"{name}.gds"))


def clean_pfet(cell, gap=0):
    """The pfet group in its n-tap ring, with one n-well over both."""
    diff = group(cell, "pfet", 0, 0)
    ring(cell, "n", diff, gap)
    box(cell, NWELL, -CLEARANCE - TAP_WIDTH - WELL, -CLEARANCE - TAP_WIDTH - WELL,
        diff.right + CLEARANCE + TAP_WIDTH + WELL, diff.top + CLEARANCE + TAP_WIDTH + WELL)


def clean_nfet(cell, gap=0):
    ring(cell, "p", group(cell, "nfet", 0, 0), gap)


def gap_pfet(cell):
    clean_pfet(cell, gap=GRID)


def gap_nfet(cell):
    clean_nfet(cell, gap=GRID)


def pfet_in_ptap(cell):
    ring(cell, "p", group(cell, "pfet", 0, 0))


def nfet_in_ntap(cell):
    ring(cell, "n", group(cell, "nfet", 0, 0))


# two nfet groups 30 um apart, the ringed one written to the file first or last
def ringed_first(cell):
    ring(cell, "p", group(cell, "nfet", 0, 0))
    group(cell, "nfet", 30000, 0)


def unringed_first(cell):
    group(cell, "nfet", 0, 0)
    ring(cell, "p", group(cell, "nfet", 30000, 0))


def dummy_outside(cell):
    ring(cell, "p", group(cell, "nfet", 0, 0))
    group(cell, "nfet", 5000, 0, fingers=1)


def no_transistors(cell):
    ring(cell, "p", db.Box(0, 0, 3000, 1000))


def wrong_top(cell):
    clean_nfet(cell)
    cell.name = "other"


cases = [clean_pfet, clean_nfet, gap_pfet, gap_nfet, pfet_in_ptap, nfet_in_ntap,
         ringed_first, unringed_first, dummy_outside, no_transistors, wrong_top]
os.makedirs(out, exist_ok=True)
for case in cases:
    write(case.__name__, case)

# a clean file cut short in its last records
with open(os.path.join(out, "clean_nfet.gds"), "rb") as clean:
    data = clean.read()
with open(os.path.join(out, "garbled.gds"), "wb") as garbled:
    garbled.write(data[: len(data) - 40])
