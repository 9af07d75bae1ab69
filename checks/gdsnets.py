"""Nets of a drawn GDS by KLayout's LayoutToNetlist, for the checks that read
the drawn layout (pin labels, pair lengths).

Connectivity is the kit's metal stack as far as the cells draw it: Metal1,
Via1, Metal2, Via2, Metal3 (drawing datatype 0; pin shapes, datatype 2, are
drawn on datatype 0 as well); for the block (checks/block.py), whose router
uses Metal2-Metal5, up to Metal5 (BLOCK_METALS, BLOCK_VIAS). Cont and below are left out, so each device
terminal (a PCell's metal) stays on its own net and a net ends where the
drawn metal ends. Labels are the pin texts (datatype 25) of Metal1-3.
The GDS is read by the klayout Python module without the kit's PCell
library, so every cell is taken as written, never re-evaluated.
"""
import pathlib

import klayout.db as db

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
VIAS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3")}
# The block's signal wiring (OpenROAD routes on Metal2-Metal5): the stack up to Metal5.
BLOCK_METALS = {**METALS, "Metal4": (50, 0), "Metal5": (67, 0)}
BLOCK_VIAS = {**VIAS, "Via3": ((49, 0), "Metal3", "Metal4"), "Via4": ((66, 0), "Metal4", "Metal5")}
LABEL_DT = 25


class GdsError(Exception):
    pass


class Nets:
    """The extracted nets of one top cell: l2n (LayoutToNetlist), its
    layers by name, and the top-level labels as (text, metal, point).
    metals, vias: the stack (METALS and VIAS; the block's BLOCK_METALS and
    BLOCK_VIAS)."""

    def __init__(self, gds, cell, metals=None, vias=None):
        self.metals, self.vias = metals or METALS, vias or VIAS
        gds = pathlib.Path(gds)
        if not gds.is_file():
            raise GdsError(f"{gds}: no GDS")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise GdsError(f"{gds}: no cell {cell}")
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {}
        for name, (ln, dt) in self.metals.items():
            self.layers[name] = self.l2n.make_polygon_layer(self.layout.layer(ln, dt), name)
        for name, ((ln, dt), _a, _b) in self.vias.items():
            self.layers[name] = self.l2n.make_polygon_layer(self.layout.layer(ln, dt), name)
        for name in self.metals:
            self.l2n.connect(self.layers[name])
        for name, (_ld, a, b) in self.vias.items():
            self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[a], self.layers[name])
            self.l2n.connect(self.layers[name], self.layers[b])
        self.l2n.extract_netlist()
        self.labels = []
        for name, (ln, _dt) in self.metals.items():
            li = self.layout.find_layer(ln, LABEL_DT)
            if li is None:
                continue
            for s in self.top.shapes(li).each():
                if s.is_text():
                    self.labels.append((s.text.string, name, s.text.trans.disp.to_p()))

    def net_at(self, metal, point):
        """The net (top-level) whose metal covers point on that layer, or None."""
        return self.l2n.probe_net(self.layers[metal], db.DPoint(point.x * self.layout.dbu,
                                                                 point.y * self.layout.dbu))

    def shapes(self, net, layer, recursive=True):
        """The net's shapes on a layer as a Region (recursive: with the parts
        inside sub-cells, such as a device's terminal metal)."""
        return self.l2n.shapes_of_net(net, self.layers[layer], recursive)
