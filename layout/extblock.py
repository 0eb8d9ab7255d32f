# Adds EXTBlock (111/0) over every rppd, which Magic leaves out. A leaf with no rppd is left as it is.
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd, extblock = layout.layer(14, 0), layout.layer(111, 0)
covered = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region)
        covered += region.count()
if covered == 0:
    print("extblock: no rppd in " + sys.argv[1])
    sys.exit(0)
layout.write(sys.argv[1])
print(f"extblock: {covered} rppd cells covered")
