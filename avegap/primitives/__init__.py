# Layout primitives

from avegap import route


class Primitive:
    """Draws one cell and reports its ports as named boxes on metal."""

    kind = ""

    def __init__(self, name):
        self.name = name
        self.ports = []

    def draw(self, layout, tech):
        raise NotImplementedError

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"{self.name} has no port {name}")

    def add_port(self, cell, tech, name, metal, box):
        port = route.pin(cell, tech, route.Port(name, metal, box))
        self.ports.append(port)
        return port


def registry():
    from avegap.primitives.mos_array import MosMirror, MosPair
    from avegap.primitives.npn_array import NpnArray
    from avegap.primitives.resistor_array import ResistorArray

    return {kind.kind: kind for kind in (NpnArray, MosMirror, MosPair, ResistorArray)}
