# Adds EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh, which Magic leaves out. A leaf with neither is left as it is.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd, extblock, nsd = layout.layer(14, 0), layout.layer(111, 0), layout.layer(7, 0)
covered = 0
for cell in layout.each_cell():
    if cell.name.startswith(("rppd_", "rhigh_")):
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region)
        covered += region.count()
    if cell.name.startswith("rhigh_"):
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
if covered == 0:
    print("extblock: no rppd or rhigh in " + sys.argv[1])
    sys.exit(0)
layout.write(sys.argv[1])
print(f"extblock: {covered} resistor cells covered")
