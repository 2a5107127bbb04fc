import pya

# Magic writes no EXTBlock (111/0) over poly resistors, and the kit's LVS deck does not
# recognise a resistor without it. It is added over each body (128/0) and the poly heads that
# touch it, grown by 0.18 um as the kit's own resistor cells draw it.
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def merged(layer, datatype):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


bodies = merged(128, 0)
heads = merged(5, 0).interacting(bodies.sized(10))
block = (bodies + heads).merged().sized(180)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(gds)
print(f"extblock: {block.count()} shapes over {bodies.count()} resistor bodies")
