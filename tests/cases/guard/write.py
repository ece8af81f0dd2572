import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "met3.label": (70, 5),
}

IMPLANT = {"n+": "nsdm", "p+": "psdm"}
RING_FOR = {"pfet": "n+", "nfet": "p+"}


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name="ring"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*LAYERS[f"{layer}.label"])
        self.cell.shapes(index).insert(db.Text(name, db.Trans(db.Point(um(x), um(y)))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def device(drawing, kind, x, y, width=1.0, length=0.5):
    drawing.box("diff", x - length / 2 - 0.3, y - width / 2, x + length / 2 + 0.3, y + width / 2)
    drawing.box("poly", x - length / 2, y - width / 2 - 0.15, x + length / 2, y + width / 2 + 0.15)
    implant = "psdm" if kind == "pfet" else "nsdm"
    drawing.box(implant, x - length / 2 - 0.425, y - width / 2 - 0.125,
                x + length / 2 + 0.425, y + width / 2 + 0.125)


def ring(drawing, tap, x0, y0, x1, y1, width=0.5, gap=0.0, label="met1", mcon=True):
    drawing.box("tap", x0, y0, x1, y0 + width)
    drawing.box("tap", x0, y1 - width, x1, y1)
    drawing.box("tap", x0, y0, x0 + width, y1)
    if gap:
        drawing.box("tap", x1 - width, y0, x1, 0.0)
        drawing.box("tap", x1 - width, gap, x1, y1)
    else:
        drawing.box("tap", x1 - width, y0, x1, y1)

    # implant frame over the tap
    implant = IMPLANT[tap]
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    drawing.box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    drawing.box(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

    # contacts, li1 and metal1 along the bottom side
    middle = y0 + width / 2
    drawing.box("li1", x0 + 0.085, middle - 0.165, x1 - 0.085, middle + 0.165)
    drawing.box("met1", x0 + 0.085, middle - 0.165, x1 - 0.085, middle + 0.165)
    x = x0 + 0.5
    while x < x1 - 0.5:
        drawing.square("licon", x, middle, 0.17)
        if mcon:
            drawing.square("mcon", x, middle, 0.17)
        x += 0.34

    centre = (x0 + x1) / 2
    if label in ("li1", "met1"):
        drawing.text(label, "guard", centre, middle)
    elif label == "met3":
        drawing.square("via", centre, middle, 0.15)
        drawing.square("met2", centre, middle, 0.4)
        drawing.square("via2", centre, middle, 0.2)
        drawing.square("met3", centre, middle, 0.6)
        drawing.text("met3", "guard", centre, middle)
    elif label == "detached":
        drawing.box("met1", centre - 0.3, y0 - 1.5, centre + 0.3, y0 - 0.9)
        drawing.text("met1", "guard", centre, y0 - 1.2)


def guarded(path, kind="pfet", tap=None, places=((0.0, 0.0),), half=3.0, **options):
    drawing = Drawing()
    if kind == "pfet":
        drawing.box("nwell", -6.0, -6.0, 6.0, 6.0)
    for x, y in places:
        device(drawing, kind, x, y)
    ring(drawing, tap or RING_FOR[kind], -half, -half, half, half, **options)
    return drawing.write(path)


def bare(path, names):
    layout = db.Layout()
    for name in names:
        layout.create_cell(name)
    layout.write(str(path))
    return path
