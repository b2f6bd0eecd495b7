"""Draws a cell of a GDS file into a PNG with KLayout's own layer colours: picture.py GDS CELL PNG [WIDTH HEIGHT]."""

import sys

import klayout.lay as lay


def main(gds, cell, png, width=1600, height=420):
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.select_cell(view.cellview(index).layout().cell(cell).cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(value) for value in sys.argv[4:6]))
