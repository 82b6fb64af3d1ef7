# ----------------------------------------------------------------------------
# render.py    Picture of the biquad 1 layout in stacked strips
# ----------------------------------------------------------------------------
# klayout -zz -r layout/render.py -rd gds_file=GDS -rd lyp_file=LYP -rd png_file=PNG

import pya

WIDTH  = 1200
STRIPS = 4
MARGIN = 6

view = pya.LayoutView()
view.load_layout(gds_file, False)
view.load_layer_props(lyp_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

cell = view.cellview(0).cell.dbbox()
step = cell.width() / STRIPS
height = round(WIDTH * cell.height() / step)

# the cell is long and low, so it is cut into strips stacked top to bottom
picture = pya.PixelBuffer(WIDTH, STRIPS * (height + MARGIN))
picture.fill(0xffffffff)
for strip in range(STRIPS):
    left = cell.left + strip * step
    view.zoom_box(pya.DBox(left, cell.bottom, left + step, cell.top))
    part = view.get_pixels(WIDTH, height)
    offset = strip * (height + MARGIN)
    for y in range(height):
        for x in range(WIDTH):
            picture.set_pixel(x, offset + y, part.pixel(x, y))

picture.write_png(png_file)
print(f"{png_file}: {WIDTH} x {STRIPS * (height + MARGIN)}")
