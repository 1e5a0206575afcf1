# EXTBlock for the rppd and rhigh resistors

# Magic writes its rppd and rhigh cells without EXTBlock (111/0), and its rhigh cells without nSD
# (7/0), and reads such a resistor back as plain poly. The block is added here over the union of each
# cell's pSD and SalBlock, as the kit's PCell draws it, and an rhigh gets nSD over its pSD.
import klayout.db as db

layout = db.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

# Cover each resistor body and both heads
count = 0
for cell in layout.each_cell():
    if cell.name.startswith(("rppd", "rhigh")):
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.bbox())
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))
        count += 1

layout.write(gds)
print(f"extblock: {count} rppd and rhigh cells in {gds}")
