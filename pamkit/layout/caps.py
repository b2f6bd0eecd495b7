from pamkit.layout.canvas import LayoutError


def cap_array(name, **values):
    raise LayoutError("the capacitor array is not drawn yet")
