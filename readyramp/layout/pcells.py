# Kit PCells and layers
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}


class PCellError(Exception):
    pass


def register(kit_path):
    """Register the kit's SG13_dev PCell library with the klayout module, once."""
    python = kit_path / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise PCellError(f"no KLayout PCell library in {python}")
    if db.Library.library_by_name("SG13_dev") is not None:
        return

    # the PCell code imports pya, which the klayout.db module stands in for outside the application
    sys.modules.setdefault("pya", db)
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The library writes preprocessed modules under fixed names in the temp folder and then
    # deletes them, so two processes that import it at once remove each other's files.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pycells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = saved
    if db.Library.library_by_name("SG13_dev") is None:
        raise PCellError("the SG13_dev PCell library did not register")


def um(value):
    """PCell size string; the kit's PCells take strings with units and draw nothing from floats."""
    return f"{round(value, 4):g}u"


def variant(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise PCellError(f"PCell {name} drew nothing for {params}")
    return cell


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    found = {}
    for shape in cell.begin_shapes_rec(index):
        box = shape.shape().bbox().transformed(shape.trans())
        found[(box.left, box.bottom, box.right, box.top)] = box
    return sorted(found.values(), key=lambda box: (box.left, box.bottom))
