# Two rppd units in series with a ptap tie, for the KLayout LVS tests.
# Run: klayout -zz -rd out=PATH -r tests/cases/klayout_lvs_pair.py (KLAYOUT_PATH at the kit's libs.tech/klayout)
import pya

name = "lvs_pair"
pitch = 4.0
width, length = "1u", "10u"

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
metal = layout.layer(8, 0)
pin = layout.layer(8, 2)
text = layout.layer(8, 25)

unit = layout.create_cell("rppd", "SG13_dev", {"w": width, "l": length})
if unit is None:
    raise SystemExit("the SG13_dev library has no rppd")

# Heads of the unit, bottom first
heads = sorted((shape.dbbox() for shape in unit.each_shape(metal)), key=lambda box: box.bottom)
if len(heads) != 2:
    raise SystemExit(f"expected two Metal1 heads on rppd, found {len(heads)}")
low, high = heads

for index in range(2):
    top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(index * pitch, 0)))


def port(label, box):
    top.shapes(metal).insert(box)
    top.shapes(pin).insert(box)
    top.shapes(text).insert(pya.DText(label, box.center().x, box.center().y))


# Top heads joined (the middle net), bottom heads are the ports
top.shapes(metal).insert(pya.DBox(high.left, high.bottom, high.right + pitch, high.top))
port("A", low)
port("B", low.moved(pitch, 0))

# Substrate tie below the units
activ, implant, contact = layout.layer(1, 0), layout.layer(14, 0), layout.layer(6, 0)
tie = pya.DBox(0.0, low.bottom - 2.5, pitch + 1.0, low.bottom - 1.5)
top.shapes(activ).insert(tie)
top.shapes(implant).insert(tie.enlarged(0.18, 0.18))
cut = 0.16
steps = int((tie.width() - 0.3) // 0.36)
for index in range(steps):
    x = tie.left + 0.15 + index * 0.36
    top.shapes(contact).insert(pya.DBox(x, tie.center().y - cut / 2, x + cut, tie.center().y + cut / 2))
port("VSS", tie)

layout.write(out)
