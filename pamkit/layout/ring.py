from pamkit.layout.canvas import LayoutError


def guarded_row(name, **values):
    raise LayoutError("the guard ring is not drawn yet")
