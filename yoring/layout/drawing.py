"""Rectangles on named kit layers, written out as a gdstk cell."""

import gdstk

from yoring.layout.layers import LAYERS, PIN_LAYERS


class Drawing:
    def __init__(self, name):
        self.name = name
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        box = (round(min(x0, x1), 4), round(min(y0, y1), 4), round(max(x0, x1), 4), round(max(y0, y1), 4))
        self.rects.append((layer, box))
        return box

    def pin(self, layer, x0, y0, x1, y1, net, label=True):
        """Metal with its pin shape, and a text label unless another piece of the net has one."""
        box = self.rect(layer, x0, y0, x1, y1)
        pin_layer, text_layer = PIN_LAYERS[layer]
        self.rect(pin_layer, *box)
        if label:
            self.labels.append((text_layer, net, ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
        return box

    def label(self, layer, x, y, net):
        """A text label on a net's metal with no pin shape, so that it names an inner net and adds no port."""
        self.labels.append((PIN_LAYERS[layer][1], net, (x, y)))

    def on(self, layer):
        return [box for name, box in self.rects if name == layer]

    def cell(self):
        cell = gdstk.Cell(self.name)
        for layer, (x0, y0, x1, y1) in self.rects:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        for layer, text, (x, y) in self.labels:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        return cell

    def write(self, path):
        library = gdstk.Library("yoring", unit=1e-6, precision=1e-9)
        library.add(self.cell())
        library.write_gds(path)
