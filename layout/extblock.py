# EXTBlock for the rppd resistors

# Magic writes its rppd cells without EXTBlock (111/0), and reads such a resistor back as plain poly.
# The block is added here over the union of each cell's pSD and SalBlock, as the kit's PCell draws it.
import klayout.db as db

layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

# Cover each rppd body and both heads
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.bbox())
        count += 1

layout.write(gds)
print(f"extblock: {count} rppd cells in {gds}")
