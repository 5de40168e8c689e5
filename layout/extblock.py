# EXTBlock for rppd resistors
#
# Run as: klayout -b -r layout/extblock.py -rd source=CELL.gds -rd target=OUT.gds

import sys

import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def fail(message):
    print(f"extblock.py: {message}", file=sys.stderr)
    sys.exit(1)


try:
    source_path = source
    target_path = target
except NameError:
    fail("give -rd source=CELL.gds -rd target=OUT.gds")

layout = pya.Layout()
try:
    layout.read(source_path)
except RuntimeError as error:
    fail(f"cannot read {source_path}: {error}")
if len(layout.top_cells()) != 1:
    fail(f"{source_path} has {len(layout.top_cells())} top cells, expected 1")
top = layout.top_cell()

# Find the resistor strips
# Magic writes the body on PolyRes only and the heads on GatPoly, so they are joined first.
poly = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
bodies = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
strips = (poly + bodies).merged().interacting(bodies)
if bodies.is_empty():
    fail(f"{source_path} holds no PolyRes body")
if strips.count() != bodies.count():
    fail(f"{bodies.count()} PolyRes bodies but {strips.count()} poly strips hold them")

# Add EXTBlock and write
# Magic leaves EXTBlock (111/0) out, and without it the kit's decks see no resistor. It is
# drawn 0.18 um past each strip (Rppd.d), as the kit's own PCell draws it.
grow = int(round(ENCLOSURE_UM / layout.dbu))
block = strips.sized(grow).merged()
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(target_path)
print(f"extblock.py: {top.name}: EXTBlock over {bodies.count()} rppd bodies, written to {target_path}")
