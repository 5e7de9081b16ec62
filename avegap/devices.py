# Device generators

import atexit
import dataclasses
import importlib
import shutil
import sys
import tempfile

import klayout.db as db

from avegap import route
from avegap.tech import KIT, KitError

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


def contact_row(tech, box, pitch, size, clear=0.0):
    """Contacts centred along the long axis of a ring side, at least clear from its ends."""
    along_x = box.width() >= box.height()
    length = box.width() if along_x else box.height()
    count = int((length - size) / pitch + 1e-6) + 1
    start = tech.snap((length - (count - 1) * pitch - size) / 2, up=False)
    if start < clear - 1e-9:
        count -= 1
        start = tech.snap((length - (count - 1) * pitch - size) / 2, up=False)
    across = tech.snap(((box.height() if along_x else box.width()) - size) / 2, up=False)
    for index in range(count):
        offset = start + index * pitch
        if along_x:
            yield db.DBox(box.left + offset, box.bottom + across, box.left + offset + size, box.bottom + across + size)
        else:
            yield db.DBox(box.left + across, box.bottom + offset, box.left + across + size, box.bottom + offset + size)


def tie_margin(tech, kind):
    """Implant or well margin around the Activ of a tie: pSD for p, NWell for n."""
    if kind == "p":
        return "pSD.drawing", tech.snap(max(tech.rule("pSD_c1"), 0.1))
    return "NWell.drawing", tech.snap(max(tech.rule("NW_e"), tech.rule("NW_e1")))


def tap_row(cell, tech, box, kind, contacts=None, implant=True):
    """A straight substrate (p) or well (n) tie: Activ, Metal1, one row of contacts and its implant or well.

    The contacts fill the row's long axis, or the part of it that contacts gives.
    """
    require_kit(tech)
    if kind not in ("p", "n"):
        raise ValueError(f"a tap row is p or n, not {kind!r}")
    size = tech.rule("Cnt_a")
    if min(box.width(), box.height()) < size + 2 * tech.rule("Cnt_c"):
        raise KitError(f"a tap row {min(box.width(), box.height()):.3f} um wide holds no contact")
    pitch = size + max(tech.rule("Cnt_b1"), tech.rule("Cnt_b"))
    route.shape(cell, tech, "Activ.drawing", box)
    route.shape(cell, tech, "Metal1.drawing", box)
    rows = contact_row(tech, box, pitch, size, tech.rule("Cnt_c")) if contacts is None else contact_row(tech, contacts, pitch, size)
    for contact in rows:
        route.shape(cell, tech, "Cont.drawing", contact)
    if implant:
        layer, margin = tie_margin(tech, kind)
        route.shape(cell, tech, layer, box.enlarged(margin, margin))
    return box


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

    # Four tap rows, the two long ones across the full width
    outer = db.DBox(hole.left - width, hole.bottom - width, hole.right + width, hole.top + width)
    sides = ring_sides(outer, width)
    for side in sides:
        if side.width() >= side.height():
            tap_row(cell, tech, side, kind, implant=False)
        else:
            trimmed = db.DBox(side.left, side.bottom + pitch - contact, side.right, side.top - pitch + contact)
            tap_row(cell, tech, side, kind, contacts=trimmed, implant=False)

    # Implant or well around the Activ
    implant, margin = tie_margin(tech, kind)
    for side in ring_sides(outer.enlarged(margin, margin), width + 2 * margin):
        route.shape(cell, tech, implant, side)

    port = route.pin(cell, tech, route.Port(net, "Metal1", sides[0]))
    return Ring(hole, outer, port)


# Thick-oxide MOS devices

MOS_MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
MIN_FINGER = 0.3
FINGER_GRID = 0.01
HEAD_GAP = 0.15


@dataclasses.dataclass
class Mos:
    """One multi-finger device as drawn: its Activ, gate fingers, S/D strips and gate heads, in um.

    strips[i] is the Metal1 over the diffusion left of finger i; the last one is
    right of the last finger. heads[i] maps "bottom" or "top" to the Metal1 pad
    over that finger's gate contact.
    """

    kind: str
    w: float
    l: float
    fingers: int
    activ: db.DBox
    gates: list
    strips: list
    heads: list

    @property
    def model(self):
        return MOS_MODELS[self.kind]


def on_grid(value, grid):
    return abs(round(value / grid) * grid - value) < 1e-9


def check_length(name, value, least=None):
    """Refuse a finger width or length off the project's grid, or under a least value."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a length in um, not {value!r}")
    if least is not None and value < least - 1e-9:
        raise ValueError(f"{name} must be at least {least:g} um, not {value:g}")
    if not on_grid(value, FINGER_GRID):
        raise ValueError(f"{name} must lie on the {FINGER_GRID * 1000:.0f} nm grid, not {value:g}")


def check_fingers(value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {value!r}")


def require_kit(tech):
    """Refuse a kit other than the one whose layers and devices the generators draw."""
    if tech.kit != KIT:
        raise KitError(f"the generators draw for {KIT}, not {tech.kit}")


def check_mos(tech, kind, w, l, fingers):
    """Refuse a device that the kit's rules or the project's finger rules do not allow, naming the parameter."""
    require_kit(tech)
    if kind not in MOS_MODELS:
        raise ValueError(f"kind must be n or p, not {kind!r}")
    check_length("w", w, MIN_FINGER)
    check_length("l", l, tech.rule("Gat_a3" if kind == "n" else "Gat_a4"))
    check_fingers(fingers)


def mos(cell, tech, kind, w, l, fingers, origin=(0.0, 0.0), gate_ends=("bottom",), well=True):
    """An sg13_hv_nmos or sg13_hv_pmos with fingers of width w and length l, lower left Activ corner at origin.

    Every diffusion strip gets a column of contacts under its own Metal1, and
    each finger a contacted poly head at the ends that gate_ends names. The
    thick-oxide marker, the pSD of a PMOS and, where well is set, its NWell are
    drawn around the device alone.
    """
    check_mos(tech, kind, w, l, fingers)
    ends = tuple(gate_ends)
    if not ends or any(end not in ("bottom", "top") for end in ends):
        raise ValueError(f"gate_ends must name bottom, top or both, not {gate_ends!r}")
    contact = tech.rule("Cnt_a")
    activ_enclosure = tech.rule("Cnt_c")
    to_gate = tech.rule("Cnt_f")
    spacing = tech.rule("Cnt_b")
    metal_cap = tech.rule("M1_c1")
    x0, y0 = origin

    # Strips between fingers hold one contact column each
    end_strip = activ_enclosure + contact + to_gate
    inner_strip = contact + 2 * to_gate
    pitch = l + inner_strip
    length = 2 * end_strip + fingers * l + (fingers - 1) * inner_strip
    activ = db.DBox(x0, y0, x0 + length, y0 + w)
    route.shape(cell, tech, "Activ.drawing", activ)

    # Contact columns, centred across the finger width, under Metal1 of the
    # kit's least area
    count = int((w - 2 * activ_enclosure - contact) / (contact + spacing) + 1e-6) + 1
    first = y0 + tech.snap((w - (count - 1) * (contact + spacing) - contact) / 2, up=False)
    half = contact / 2 + metal_cap
    span = (count - 1) * (contact + spacing) + contact + 2 * metal_cap
    span = max(span, tech.snap(tech.rule("M1_d") / (2 * half)))
    middle = first + ((count - 1) * (contact + spacing) + contact) / 2
    strips = []
    for index in range(fingers + 1):
        if index == 0:
            centre = x0 + activ_enclosure + contact / 2
        elif index == fingers:
            centre = x0 + length - activ_enclosure - contact / 2
        else:
            centre = x0 + end_strip + index * l + (index - 1) * inner_strip + to_gate + contact / 2
        centre = round(centre, 6)
        for row in range(count):
            bottom = first + row * (contact + spacing)
            route.shape(cell, tech, "Cont.drawing", db.DBox(centre - contact / 2, bottom, centre + contact / 2, bottom + contact))
        strip = db.DBox(centre - half, tech.snap(middle - span / 2, up=False), centre + half,
                        tech.snap(middle + span / 2))
        route.shape(cell, tech, "Metal1.drawing", strip)
        strips.append(strip)

    # Gate fingers with a contacted head at each named end
    cap = tech.rule("Gat_c")
    near = tech.rule("Cnt_e") + HEAD_GAP
    head_reach = near + contact + tech.rule("Cnt_d")
    gates, heads = [], []
    for index in range(fingers):
        left = x0 + end_strip + index * pitch
        bottom = y0 - (head_reach if "bottom" in ends else cap)
        top = y0 + w + (head_reach if "top" in ends else cap)
        gate = db.DBox(left, bottom, left + l, top)
        route.shape(cell, tech, "GatPoly.drawing", gate)
        gates.append(gate)
        centre = left + l / 2
        pads = {}
        for end in ends:
            if end == "bottom":
                hole = db.DBox(centre - contact / 2, y0 - near - contact, centre + contact / 2, y0 - near)
            else:
                hole = db.DBox(centre - contact / 2, y0 + w + near, centre + contact / 2, y0 + w + near + contact)
            route.shape(cell, tech, "Cont.drawing", hole)
            pad = (route.pad_size(tech, "Metal1") - contact) / 2
            pads[end] = hole.enlarged(pad, pad)
            route.shape(cell, tech, "Metal1.drawing", pads[end])
        heads.append(pads)

    # Thick oxide over the channels, and the implant and well of a PMOS
    oxide = activ.dup()
    for gate in gates:
        oxide += gate
    margin = max(tech.rule("TGO_a"), tech.rule("TGO_c"))
    route.shape(cell, tech, "ThickGateOx.drawing", oxide.enlarged(margin, margin))
    if kind == "p":
        route.shape(cell, tech, "pSD.drawing", activ.enlarged(tech.rule("pSD_c"), tech.rule("pSD_i1")))
        if well:
            route.shape(cell, tech, "NWell.drawing", activ.enlarged(tech.rule("NW_c1"), tech.rule("NW_c1")))
    return Mos(kind, w, l, fingers, activ, gates, strips, heads)


# Unsalicided poly resistors

RESISTOR_MODELS = ("rppd", "rhigh")
RESISTOR_RULES = {
    # least width, least salicide-block length, implant and EXTBlock enclosure of the poly
    "rppd": ("Rppd_a", "Rppd_e", "Rppd_b", "Rppd_d"),
    "rhigh": ("Rhi_a", "Rhi_f", "Rhi_c", "Rhi_e"),
}
BLOCK_TO_CONTACT = {"rppd": "Rppd_c", "rhigh": "Rhi_d"}


@dataclasses.dataclass
class Resistor:
    """One straight rppd or rhigh segment as drawn, in um.

    body is the salicide-blocked poly between the heads; heads maps "bottom"
    and "top" to the Metal1 pad over each head's contacts.
    """

    model: str
    w: float
    l: float
    body: db.DBox
    poly: db.DBox
    heads: dict


def check_resistor(tech, model, w, l):
    """Refuse a segment that the kit's rules or the project's grid do not allow, naming the parameter."""
    require_kit(tech)
    if model not in RESISTOR_MODELS:
        raise ValueError(f"model must be rppd or rhigh, not {model!r}")
    least_width, least_length, _, _ = RESISTOR_RULES[model]
    check_length("w", w, tech.rule(least_width))
    if isinstance(l, bool) or not isinstance(l, (int, float)):
        raise ValueError(f"l must be a length in um, not {l!r}")
    if l < tech.rule(least_length) - 1e-9:
        raise ValueError(f"l must be at least {tech.rule(least_length):g} um, not {l:g}")
    if not on_grid(l, tech.grid):
        raise ValueError(f"l must lie on the {tech.grid * 1000:.0f} nm manufacturing grid, not {l:g}")


def resistor_head(tech, model):
    """Length of poly that each head adds beyond the body: block-to-contact space, contact and its poly cover."""
    return round(tech.rule(BLOCK_TO_CONTACT[model]) + tech.rule("Cnt_a") + tech.rule("Cnt_d"), 6)


def resistor_outline(tech, model, w, l):
    """Outline of a segment's implant and EXTBlock around a body whose lower left corner is at the origin."""
    _, _, implant, block = RESISTOR_RULES[model]
    margin = max(tech.rule(implant), tech.rule(block))
    head = resistor_head(tech, model)
    side = max(margin, tech.rule("Sal_c"))
    return db.DBox(-side, -head - margin, w + side, l + head + margin)


def resistor(cell, tech, model, w, l, origin=(0.0, 0.0)):
    """A straight rppd or rhigh of width w and body length l, lower left corner of the body at origin.

    Each end gets a salicided head with one row of contacts under a Metal1
    pad. The body carries the PolyRes marker and the salicide block, and the
    whole poly the p+ implant (and for rhigh the same n+ implant) and the
    EXTBlock that the kit's LVS and DRC read.
    """
    check_resistor(tech, model, w, l)
    x0, y0 = origin
    head = resistor_head(tech, model)
    _, _, implant, block = RESISTOR_RULES[model]
    to_block = tech.rule(BLOCK_TO_CONTACT[model])
    contact = tech.rule("Cnt_a")
    cover = tech.rule("Cnt_d")
    spacing = tech.rule("Cnt_b")

    # Body and heads
    body = db.DBox(x0, y0, x0 + w, y0 + l)
    poly = db.DBox(x0, y0 - head, x0 + w, y0 + l + head)
    route.shape(cell, tech, "GatPoly.drawing", poly)
    route.shape(cell, tech, "PolyRes.drawing", body)
    salicide = db.DBox(x0 - tech.rule("Sal_c"), y0, x0 + w + tech.rule("Sal_c"), y0 + l)
    route.shape(cell, tech, "SalBlock.drawing", salicide)

    # Implants and EXTBlock around the whole poly
    margin = tech.rule(implant)
    route.shape(cell, tech, "pSD.drawing", poly.enlarged(margin, margin))
    if model == "rhigh":
        route.shape(cell, tech, "nSD.drawing", poly.enlarged(margin, margin))
    margin = tech.rule(block)
    route.shape(cell, tech, "EXTBlock.drawing", poly.enlarged(margin, margin))
    route.shape(cell, tech, "EXTBlock.drawing", salicide)

    # One row of contacts in each head, under a Metal1 pad
    count = int((w - 2 * cover - contact) / (contact + spacing) + 1e-6) + 1
    first = x0 + tech.snap((w - (count - 1) * (contact + spacing) - contact) / 2, up=False)
    edge = tech.rule("M1_c1")
    heads = {}
    for end, bottom in (("bottom", y0 - to_block - contact), ("top", y0 + l + to_block)):
        for index in range(count):
            left = first + index * (contact + spacing)
            route.shape(cell, tech, "Cont.drawing", db.DBox(left, bottom, left + contact, bottom + contact))
        span = db.DBox(first, bottom, first + (count - 1) * (contact + spacing) + contact, bottom + contact)
        pad = db.DBox(min(span.left - edge, x0 + 0.02), bottom - cover, max(span.right + edge, x0 + w - 0.02),
                      bottom + contact + cover)
        route.shape(cell, tech, "Metal1.drawing", pad)
        heads[end] = pad
    return Resistor(model, float(w), float(l), body, poly, heads)
