"""Add the EXTBlock that Magic leaves off the kit's poly resistors.

Magic writes rppd without EXTBlock (111/0), and the kit's LVS then finds no
resistor. Every cell with PolyRes (128/0) gets its pSD (14/0) copied onto
EXTBlock, in place. Run: klayout -b -r layout/mend_rppd.py -rd gds=FILE
"""

import pya

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

path = gds  # noqa: F821 (set by klayout -rd)
layout = pya.Layout()
layout.read(path)
polyres = layout.find_layer(*POLYRES)
if polyres is None:
    print(f"mend_rppd: no poly resistor in {path}, nothing to mend")
    raise SystemExit(0)
psd = layout.find_layer(*PSD)
if psd is None:
    raise SystemExit(f"mend_rppd: {path} has PolyRes but no pSD")
extblock = layout.layer(*EXTBLOCK)

mended = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    if cell.shapes(psd).is_empty():
        raise SystemExit(f"mend_rppd: resistor cell {cell.name} in {path} has no pSD")
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(cell.shapes(psd))
    mended += 1

layout.write(path)
print(f"mend_rppd: EXTBlock over pSD in {mended} resistor cells of {path}")
