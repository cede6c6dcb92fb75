# Adds EXTBlock (111/0) over every rppd body (PolyRes, 128/0) of a GDS that Magic wrote, which
# leaves it out. Run by make as: klayout -zz -r layout/extblock.py -rd source=IN.gds -rd target=OUT.gds
import pya

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18  # as the kit's resistor PCells draw it
CLOSE_UM = 0.155  # closes the notches between a meander's fingers (EXTB.b, 0.31 um)

layout = pya.Layout()
layout.read(source)
polyres = layout.find_layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
margin = int(round(MARGIN_UM / layout.dbu))
close = int(round(CLOSE_UM / layout.dbu))
covered = 0
if polyres is not None:
    for cell in layout.each_cell():
        bodies = pya.Region(cell.shapes(polyres))
        if not bodies.is_empty():
            cell.shapes(extblock).insert(bodies.sized(margin + close).sized(-close))
            covered += bodies.count()
layout.write(target)
print(f"extblock: {covered} resistor bodies covered in {target}")
