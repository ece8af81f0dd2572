import os
import sys
from dataclasses import dataclass

import klayout.db as db

DRAWING = {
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
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

IMPLANT = {"n+": "nsdm", "p+": "psdm"}
RING_FOR = {"pfet": "n+", "nfet": "p+"}
OTHER = {"n+": "p+", "p+": "n+"}
ARTICLE = {"n+": "an", "p+": "a"}

LINKS = [
    ("n+", "licon"),
    ("p+", "licon"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
    ("met4", "via4"),
    ("via4", "met5"),
]


class Unreadable(Exception):
    pass


@dataclass
class Device:
    kind: str
    gates: db.Region
    centre: db.Point


@dataclass
class Tap:
    kind: str
    polygon: db.Polygon
    hull: db.Polygon
    holes: list


def load(path):
    if not os.path.exists(path):
        raise Unreadable("no such file")
    if not os.path.isfile(path):
        raise Unreadable("not a file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"cannot read layout: {str(error).removesuffix(' in Layout.read')}")
    tops = layout.top_cells()
    if not tops:
        raise Unreadable("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unreadable(f"{len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat(layout, cell, spec, kind=db.Region):
    index = layout.find_layer(*spec)
    if index is None:
        return kind()
    return kind(cell.begin_shapes_rec(index))


def find_devices(layers):
    gates = layers["poly"] & layers["diff"]
    kinds = {
        "pfet": gates.overlapping(layers["nwell"]),
        "nfet": gates.not_overlapping(layers["nwell"]),
    }
    devices = []
    for island in layers["diff"].merged().each():
        for kind, region in kinds.items():
            own = region.overlapping(db.Region(island))
            if not own.is_empty():
                devices.append(Device(kind, own, own.bbox().center()))
    return sorted(devices, key=lambda device: (device.centre.y, device.centre.x))


def find_taps(conductors):
    taps = {kind: [] for kind in IMPLANT}
    for kind in IMPLANT:
        for polygon in conductors[kind].each():
            holes = [db.Region(db.Polygon(list(polygon.each_point_hole(n))))
                     for n in range(polygon.holes())]
            taps[kind].append(Tap(kind, polygon, db.Polygon(list(polygon.each_point_hull())), holes))
    return taps


def encloses(tap, device):
    return any((device.gates - hole).is_empty() for hole in tap.holes)


def misplaced(device, taps):
    right = RING_FOR[device.kind]
    wrong = OTHER[right]
    if any(encloses(tap, device) for tap in taps[right]):
        return None

    # a gap turns a hole into a bay: inside the tap's extent but outside its outline
    centre = device.centre
    near = [tap for tap in taps[right] if tap.polygon.bbox().contains(centre)]
    if any(not tap.hull.inside(centre) for tap in near):
        return f"is inside an open {right} ring"
    if not near and any(encloses(tap, device) for tap in taps[wrong]):
        return f"is inside {ARTICLE[wrong]} {wrong} ring, not {ARTICLE[right]} {right} ring"
    return f"is not inside a closed {right} ring"


def labelled(conductors, labels):
    reached = {name: db.Region() for name in conductors}
    for name, texts in labels.items():
        reached[name] = conductors[name].interacting(texts)

    # sweep up then down until no conductor is added
    size = -1
    while size != sum(region.count() for region in reached.values()):
        size = sum(region.count() for region in reached.values())
        for lower, upper in LINKS:
            reached[upper] = reached[upper] | conductors[upper].overlapping(reached[lower])
        for lower, upper in reversed(LINKS):
            reached[lower] = reached[lower] | conductors[lower].overlapping(reached[upper])
    return reached


# adding zero turns a rounded -0.0 into 0.0, so a centre on an axis prints unsigned
def where(position):
    return f"({round(position.x, 3) + 0.0:.3f}, {round(position.y, 3) + 0.0:.3f})"


def check(path):
    layout, top = load(path)
    dbu = layout.dbu

    # flat layers of the top cell
    layers = {name: flat(layout, top, spec) for name, spec in DRAWING.items()}
    labels = {name: flat(layout, top, spec, db.Texts) for name, spec in LABELS.items()}

    conductors = {kind: (layers["tap"] & layers[implant]).merged() for kind, implant in IMPLANT.items()}
    for link in LINKS:
        for name in link:
            if name not in conductors:
                conductors[name] = layers[name].merged()

    # devices and rings
    devices = find_devices(layers)
    taps = find_taps(conductors)
    rings = sorted((tap for kind in IMPLANT for tap in taps[kind] if tap.holes),
                   key=lambda tap: (tap.polygon.bbox().bottom, tap.polygon.bbox().left))

    # placement of each device
    findings = []
    for device in devices:
        problem = misplaced(device, taps)
        if problem:
            centre = device.gates.bbox().to_dtype(dbu).center()
            findings.append(f"{device.kind} at {where(centre)} um {problem}")

    # a labelled port on each ring
    reached = labelled(conductors, labels)
    for ring in rings:
        if reached[ring.kind].overlapping(db.Region(ring.polygon)).is_empty():
            # name the ring by the lower-left corner of its extent, which lies on the ring as its centre would not
            corner = ring.polygon.bbox().to_dtype(dbu).p1
            findings.append(f"{ring.kind} ring at {where(corner)} um is not connected to a labelled port")
    return top.name, findings, len(devices), len(rings)


def main(paths):
    if not paths:
        print("usage: python -m icepole.checks.guard GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in map(os.fspath, paths):
        try:
            name, findings, devices, rings = check(path)
        except Unreadable as error:
            print(f"guard: ERROR {path}: {error}")
            status = 2
            continue
        except Exception as error:
            print(f"guard: ERROR {path}: check failed: {type(error).__name__}: {error}")
            status = 2
            continue

        for finding in findings:
            print(f"guard: FAIL {name}: {finding}")
        if findings:
            print(f"guard: FAIL {name}: {devices} devices, {rings} rings, {len(findings)} findings")
            status = max(status, 1)
        else:
            print(f"guard: PASS {name}: {devices} devices, {rings} rings")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
