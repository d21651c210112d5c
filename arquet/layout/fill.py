from arquet.layout.drawing import draw_frame
from arquet.layout.shapes import CellLayout


def draw_fill(name, sites, template):
    layout = CellLayout(name, round(sites * template.site_width, 4), template.height)
    draw_frame(layout, template)
    return layout
