from pathlib import Path

import gdstk

# METALS AND CUTS
# (layer, datatype) of each metal from Metal1 to TopMetal2, and the cut between metal n and n + 1
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT = 25
MIM = (36, 0)
TOP_METAL = METALS[5]


class Layout:
    """Metal regions of a flat cell joined through their cuts and named by their labels."""

    def __init__(self, cell):
        self.cell = cell
        shapes = {}
        for polygon in cell.get_polygons():
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.shapes = shapes
        self.regions = []  # (metal index, polygon)
        for index, key in enumerate(METALS):
            for polygon in gdstk.boolean(shapes.get(key, []), [], "or"):
                self.regions.append((index, polygon))
        self.parent = list(range(len(self.regions)))

        for index, key in enumerate(CUTS):
            for cut in shapes.get(key, []):
                point = tuple(cut.points.mean(axis=0))
                below = self.find(index, point)
                above = self.find(index + 1, point)
                if below is not None and above is not None:
                    self.join(below, above)

        self.names = {}
        for label in cell.labels:
            if label.texttype != TEXT:
                continue
            for index, key in enumerate(METALS):
                if label.layer == key[0]:
                    region = self.find(index, label.origin)
                    if region is None:
                        raise ValueError(f"label {label.text} at {label.origin} lies on no metal")
                    root = self.root(region)
                    if self.names.get(root, label.text) != label.text:
                        raise ValueError(f"nets {self.names[root]} and {label.text} are shorted")
                    self.names[root] = label.text

    def find(self, metal, point):
        x, y = point
        for number, (index, polygon) in enumerate(self.regions):
            if index != metal:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= x <= x1 and y0 <= y <= y1 and gdstk.inside([point], polygon)[0]:
                return number
        return None

    def root(self, number):
        while self.parent[number] != number:
            self.parent[number] = self.parent[self.parent[number]]
            number = self.parent[number]
        return number

    def join(self, a, b):
        self.parent[self.root(a)] = self.root(b)

    def net(self, metal, point):
        """Name of the net under a point, its region number if it carries no label, None if no metal."""
        region = self.find(metal, point)
        if region is None:
            return None
        root = self.root(region)
        return self.names.get(root, root)

    def regions_of(self, metal):
        for number, (index, polygon) in enumerate(self.regions):
            if index == metal:
                yield polygon, self.names.get(self.root(number), self.root(number))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"layout {path} is missing")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0].copy(tops[0].name)
    cell.flatten()
    return Layout(cell)


def mim_units(layout):
    """Each MIM square as (centre x, centre y, side, net of the TopMetal1 over its centre)."""
    units = []
    for polygon in layout.shapes.get(MIM, []):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if len(polygon.points) != 4:
            raise ValueError(f"MIM at ({x0}, {y0}) is not a rectangle")
        centre = ((x0 + x1) / 2, (y0 + y1) / 2)
        units.append((centre[0], centre[1], round(x1 - x0, 4), round(y1 - y0, 4), layout.net(5, centre)))
    return units
