"""Wires, vias, pins and labels on klayout.db cells, in microns."""

import klayout.db as db

# Rule names of each cut's size, space, space in large arrays and enclosure
CUTS = {
    "Cont": ("Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_c"),
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_c1"),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_c1"),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_c1"),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_c1"),
    "TopVia1": ("TV1_a", "TV1_b", "TV1_b", "TV1_d"),
    "TopVia2": ("TV2_a", "TV2_b", "TV2_b", "TV2_c"),
}

# Array size past which the wider array spacing applies
LARGE_ARRAY = 3


class DrawError(Exception):
    pass


class Canvas:
    """A layout in the kit's units with the kit's layers, drawn in microns."""

    def __init__(self, kit, dbu=0.001):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            layer, datatype = self.kit.layer(name)
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def grid(self, value):
        """Snap a length in um to the kit's grid."""
        step = self.kit.rule("grid")
        return round(round(value / step) * step, 6)

    def box(self, cell, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise DrawError(f"empty box on {layer}: ({left}, {bottom}) to ({right}, {top})")
        shape = db.DBox(self.grid(left), self.grid(bottom), self.grid(right), self.grid(top))
        cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def cuts(self, cell, cut, left, bottom, right, top):
        """Fill a box with an array of cuts, their enclosure rule kept inside the box. Returns the count."""
        size_rule, space_rule, array_rule, enclosure_rule = CUTS[cut]
        size = self.kit.rule(size_rule)
        enclosure = self.kit.rule(enclosure_rule)
        inner_width = right - left - 2 * enclosure
        inner_height = top - bottom - 2 * enclosure
        if inner_width < size - 1e-9 or inner_height < size - 1e-9:
            raise DrawError(f"box ({left}, {bottom}) to ({right}, {top}) is too small for one {cut}")

        space = self.kit.rule(space_rule)
        columns = 1 + int((inner_width - size) / (size + space) + 1e-9)
        rows = 1 + int((inner_height - size) / (size + space) + 1e-9)
        if columns > LARGE_ARRAY and rows > LARGE_ARRAY:
            space = self.kit.rule(array_rule)
            columns = 1 + int((inner_width - size) / (size + space) + 1e-9)
            rows = 1 + int((inner_height - size) / (size + space) + 1e-9)

        # centre the array on the grid
        pitch = size + space
        x0 = self.grid((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
        y0 = self.grid((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cell, cut, x, y, x + size, y + size)
        return columns * rows

    def cut_column(self, cell, cut, x_centre, bottom, top):
        """One column of cuts centred on x between bottom and top, which the caller keeps enclosed."""
        size_rule, space_rule = CUTS[cut][:2]
        size = self.kit.rule(size_rule)
        pitch = size + self.kit.rule(space_rule)
        rows = 1 + int((top - bottom - size) / pitch + 1e-9)
        if top - bottom < size - 1e-9:
            raise DrawError(f"no room for a {cut} between {bottom} and {top}")
        y0 = self.grid((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
        x0 = self.grid(x_centre - size / 2)
        for row in range(rows):
            self.box(cell, cut, x0, y0 + row * pitch, x0 + size, y0 + row * pitch + size)
        return rows

    def pin(self, cell, metal, net, left, bottom, right, top):
        """A port: pin shape and text label on a metal, over drawn metal of the same box."""
        self.box(cell, f"{metal}.pin", left, bottom, right, top)
        x = self.grid((left + right) / 2)
        y = self.grid((bottom + top) / 2)
        cell.shapes(self.layer(f"{metal}.text")).insert(db.DText(net, db.DTrans(x, y)))

    def write(self, cell, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        self.layout.write(str(path), options)

