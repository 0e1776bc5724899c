# magic writes rppd without EXTBlock (111/0), and without it neither the kit's deck nor a
# GDS reader sees a resistor: the body's poly grown by the kit's 0.18 um enclosure is added
#   klayout -b -r layout/extblock.py -rd gds=IN.gds [-rd out=OUT.gds]
import pya

params = globals()
source = params["gds"]
target = params.get("out") or source

layout = pya.Layout()
layout.read(source)
dbu = layout.dbu
polyres = layout.find_layer(128, 0)
gatpoly = layout.find_layer(5, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / dbu))

# placements of each cell in the whole hierarchy, since a resistor cell is drawn once and placed often
placements = {index: 0 for index in range(layout.cells())}
for top in layout.top_cells():
    placements[top.cell_index()] = 1
for index in layout.each_cell_top_down():
    for instance in layout.cell(index).each_inst():
        placements[instance.cell_index] += placements[index] * instance.cell_inst.size()

covered = 0
if polyres is not None:
    for cell in layout.each_cell():
        bodies = pya.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = pya.Region(cell.shapes(gatpoly)) if gatpoly is not None else pya.Region()
        whole = (poly + bodies).merged().interacting(bodies)
        done = pya.Region(cell.shapes(extblock))
        for piece in whole.each():
            block = pya.Region(piece).sized(grow, grow, 2)  # square corners
            if (block - done).is_empty():
                continue
            cell.shapes(extblock).insert(block)
            covered += placements[cell.cell_index()]

layout.write(target)
print(f"extblock: {covered} resistor(s) covered in {target}")
