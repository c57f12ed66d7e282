# ==============================================================================
# magfile.py          reader of Magic .mag rectangles
# ==============================================================================

from pathlib import Path

from cuttap.errors import CuttapError

# Magic writes sky130A cells at magscale 1 2, so one unit is 5 nm.
UNIT_UM = 0.005


class Rect:
    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = x1, y1, x2, y2

    @property
    def xc(self):
        return (self.x1 + self.x2) // 2

    @property
    def yc(self):
        return (self.y1 + self.y2) // 2

    def __repr__(self):
        return f"Rect({self.x1}, {self.y1}, {self.x2}, {self.y2})"


def around(x, y, half_x, half_y):
    """Rectangle centred on a point."""
    return Rect(x - half_x, y - half_y, x + half_x, y + half_y)


def read(path):
    """Rectangles of a leaf cell by layer, in Magic internal units."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CuttapError(f"{path}: can't be read ({error.strerror})")
    if not lines or lines[0].strip() != "magic":
        raise CuttapError(f"{path}: not a Magic cell")
    if "magscale 1 2" not in lines[:4]:
        raise CuttapError(f"{path}: expected magscale 1 2")

    layers, layer = {}, None
    for number, line in enumerate(lines, 1):
        if line.startswith("<< "):
            layer = line[3:].split(" >>")[0]
            continue
        if line.startswith("rect ") and layer is not None:
            parts = line.split()
            if len(parts) != 5:
                raise CuttapError(f"{path}:{number}: can't read '{line}'")
            layers.setdefault(layer, []).append(Rect(*map(int, parts[1:])))
    return layers


def bounds(layers, skip=("checkpaint",)):
    boxes = [rect for name, rects in layers.items() if name not in skip for rect in rects]
    if not boxes:
        raise CuttapError("cell has no geometry")
    return Rect(min(r.x1 for r in boxes), min(r.y1 for r in boxes),
                max(r.x2 for r in boxes), max(r.y2 for r in boxes))
