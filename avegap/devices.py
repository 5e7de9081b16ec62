# Device generators

import atexit
import dataclasses
import importlib
import shutil
import sys
import tempfile

import klayout.db as db

from avegap import route
from avegap.tech import KitError

PCELL_LIBRARY = "SG13_dev"

scratch_folder = None


def load_pcells(tech):
    """Register the kit's PCell library with KLayout, once."""
    global scratch_folder
    if db.Library.library_by_name(PCELL_LIBRARY) is not None:
        return
    klayout = tech.root / "libs.tech" / "klayout"
    folders = [klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"]
    for folder in folders:
        if not folder.is_dir():
            raise KitError(f"the kit has no PCell folder {folder}")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # Move tempfile into a folder of this process alone. The library writes
    # preprocessed modules under fixed names (bondpad_code_pre.py) into the
    # temporary folder and deletes them after use, which breaks builds that
    # run at the same time.
    if scratch_folder is None:
        scratch_folder = tempfile.mkdtemp(prefix="avegap-pcells-", dir=tempfile.gettempdir())
        atexit.register(shutil.rmtree, scratch_folder, ignore_errors=True)
        tempfile.tempdir = scratch_folder

    # The library module registers SG13_dev when it is imported. It calls
    # sys.exit when one of its modules fails, after printing the traceback.
    loader = klayout / "python" / "sg13g2_pycell_lib" / "__init__.py"
    try:
        importlib.import_module("sg13g2_pycell_lib")
    except SystemExit as error:
        raise KitError(f"{loader} exited with code {error.code} while loading the PCell library") from None
    except Exception as error:
        raise KitError(f"the kit's PCell library does not load: {error}") from None
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise KitError(f"the kit's PCell module did not register {PCELL_LIBRARY}")


def npn13g2(layout, tech, nx=1):
    """The kit's npn13G2 unit with nx emitters, as a PCell variant of the layout."""
    load_pcells(tech)
    layout.technology_name = "sg13g2"
    cell = layout.create_cell("npn13G2", PCELL_LIBRARY, {"Nx": int(nx), "Ny": 1})
    if cell is None:
        raise KitError("the kit's PCell library has no npn13G2")
    return cell


@dataclasses.dataclass
class Ring:
    """A closed tie ring: the hole it leaves, its outer edge and its Metal1 port."""

    hole: db.DBox
    outer: db.DBox
    port: route.Port


def ring_sides(outer, width):
    """The four sides of a closed ring, bottom and top across the full width."""
    return [
        db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.DBox(outer.left, outer.top - width, outer.right, outer.top),
        db.DBox(outer.left, outer.bottom + width, outer.left + width, outer.top - width),
        db.DBox(outer.right - width, outer.bottom + width, outer.right, outer.top - width),
    ]


def contact_row(tech, box, pitch, size):
    """Contacts centred along the long axis of a ring side."""
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = int((length - size) / pitch + 1e-6) + 1
    start = tech.snap((length - (count - 1) * pitch - size) / 2, up=False)
    across = tech.snap(((box.height() if along_x else box.width()) - size) / 2, up=False)
    for index in range(count):
        offset = start + index * pitch
        if along_x:
            yield db.DBox(box.left + offset, box.bottom + across, box.left + offset + size, box.bottom + across + size)
        else:
            yield db.DBox(box.left + across, box.bottom + offset, box.left + across + size, box.bottom + offset + size)


def guard_ring(cell, tech, hole, net, kind="p", width=None):
    """A closed tie ring around a hole: p+ to the substrate, or n+ in an n-well.

    The hole is the inner edge of the ring's Activ. The p ring adds pSD on its
    Activ; the n ring adds an NWell that encloses its Activ on both edges, so the
    caller keeps other N+ and P+ Activ clear of it by the kit's well spacing.
    """
    if kind not in ("p", "n"):
        raise ValueError(f"a guard ring is p or n, not {kind!r}")
    contact = tech.rule("Cnt_a")
    activ_enclosure = tech.rule("Cnt_c")
    width = tech.snap(width or max(contact + 2 * (activ_enclosure + 0.08), tech.rule("Act_a")))
    if width < contact + 2 * activ_enclosure:
        raise KitError(f"a ring {width} um wide holds no contact")
    pitch = contact + max(tech.rule("Cnt_b1"), tech.rule("Cnt_b"))

    outer = db.DBox(hole.left - width, hole.bottom - width, hole.right + width, hole.top + width)
    sides = ring_sides(outer, width)
    for side in sides:
        route.shape(cell, tech, "Activ.drawing", side)
        route.shape(cell, tech, "Metal1.drawing", side)

    # Contacts on the two long sides, then between them
    for side in sides:
        if side.width() >= side.height():
            boxes = contact_row(tech, side, pitch, contact)
        else:
            trimmed = db.DBox(side.left, side.bottom + pitch - contact, side.right, side.top - pitch + contact)
            boxes = contact_row(tech, trimmed, pitch, contact)
        for box in boxes:
            route.shape(cell, tech, "Cont.drawing", box)

    # Implant or well around the Activ
    if kind == "p":
        margin = tech.snap(max(tech.rule("pSD_c1"), 0.1))
        implant = "pSD.drawing"
    else:
        margin = tech.snap(max(tech.rule("NW_e"), tech.rule("NW_e1")))
        implant = "NWell.drawing"
    for side in ring_sides(outer.enlarged(margin, margin), width + 2 * margin):
        route.shape(cell, tech, implant, side)

    port = route.pin(cell, tech, route.Port(net, "Metal1", sides[0]))
    return Ring(hole, outer, port)
