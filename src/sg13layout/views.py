# ============================================================================
# views.py   port labels on metal
# ============================================================================

import klayout.db as db

from .route import RouteError
from .tech import tech


def label(cell, net, layer, box):
    """Text of net on the layer's text purpose, at the centre of a metal box in this cell."""
    kit = tech()
    layout = cell.layout()
    text_layer = layout.layer(*kit.label_layer(layer))
    centre = box.center()
    cell.shapes(text_layer).insert(db.Text(net, centre.x - centre.x % 5, centre.y - centre.y % 5))


def label_ports(cell, ports, terminals):
    """Label each port once, on the first metal terminal found for it."""
    for net in ports:
        found = terminals(net)
        if not found:
            raise RouteError(f"port {net}: no metal terminal to label")
        layer, box = found[0]
        label(cell, net, layer, box)
