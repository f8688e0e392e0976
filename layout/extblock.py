# Magic leaves EXTBlock (111/0) out of the rppd cells it writes, and without it
# the kit does not see a resistor, so it is added here over each resistor's poly.
# Run as: klayout -zz -rd gds=build/layout/vga1.gds -r layout/extblock.py
import pya

ENCLOSURE_UM = 0.18

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(ENCLOSURE_UM / layout.dbu))

for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or cell.shapes(polyres).is_empty():
        continue
    body = pya.Region(cell.shapes(poly)) + pya.Region(cell.shapes(polyres))
    cell.shapes(extblock).insert(pya.Region(body.bbox()).sized(grow))

layout.write(gds)
