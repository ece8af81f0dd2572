import json
from pathlib import Path

import numpy as np

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
KINDS = (NFET, PFET)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
LENGTHS = (0.5, 1.0, 2.0, 8.0)
VGS = np.round(np.arange(34) * 0.1, 1)
VDS = (0.1, 1.65, 3.3)
VSB = (0.0, 0.75, 1.5)
NOISE_GM_ID = (9.0, 7.0, 5.0, 3.0, 1.0)
JUNCTION_VR = np.round(np.arange(34) * 0.1, 1)
THRESHOLD = {"tt": 0.5, "ss": 0.6, "ff": 0.4, "sf": 0.55, "fs": 0.45}
GAIN = {NFET: 1e-4, PFET: 4e-5}
UNIT = {NFET: 4.0, PFET: 5.0}
STARTUP = (0.42, 20.0)


def name(corner, temp):
    return f"{corner}_{temp}C.npz"


def table(kind, corner, temp, threshold=None):
    base = (threshold or THRESHOLD)[corner] - 0.001 * (temp - 27)
    l, vds, vsb, vgs = np.meshgrid(LENGTHS, VDS, VSB, VGS, indexing="ij")
    vth = base + 0.2 * vsb
    overdrive = vgs - vth
    scale = GAIN[kind] * (1 + 0.1 * vds) / l

    # square law from 0.2 V of overdrive, exponential with the same gm/id of 10 below that, and
    # under 0.27 V below threshold a floored current whose gm/id of 40 must never be used
    strong = overdrive >= 0.2
    id_w = np.where(strong, scale * overdrive ** 2, scale * 0.04 * np.exp((overdrive - 0.2) / 0.1))
    gm_id = np.where(strong, 2 / np.maximum(overdrive, 0.2), 10.0)
    floored = overdrive < -0.27
    id_w = np.where(floored, 1e-13, id_w)
    gm_id = np.where(floored, 40.0, gm_id)

    cubes = {
        "id_w": id_w, "gm_id": gm_id, "gm_gds": 10 + 20 * vds, "ft": 2e8 * (1 + vgs) / l,
        "cgg_w": np.full(l.shape, 2e-15), "cgd_w": np.full(l.shape, 3e-16), "cgs_w": np.full(l.shape, 1.4e-15),
        "cdg_w": np.full(l.shape, 2e-16), "cds_w": np.full(l.shape, -1e-16), "csg_w": np.full(l.shape, 9e-16),
        "csd_w": np.full(l.shape, 1e-17), "cdd_w": np.full(l.shape, 5e-16),
        "css_w": np.full(l.shape, 6e-16), "vth": vth, "vdsat": 0.05 + 0.5 * np.maximum(overdrive, 0),
        "gmb_id": 0.2 * gm_id, "isub_id": 0.01 * vds * vgs, "gsub_gds": 0.1 * vds,
    }
    arrays = {key: value.astype(np.float32) for key, value in cubes.items()}

    # start-up device of 0.42/20 um by the same law, over vds, vsb and vgs
    arrays["startup_id"] = (id_w[-1] * LENGTHS[-1] / STARTUP[1] * STARTUP[0]).astype(np.float64)
    arrays["startup_w"], arrays["startup_l"] = np.array(STARTUP[0]), np.array(STARTUP[1])

    # noise rows, linear in gm/id and in 1/l
    inverse = 1 / np.array(LENGTHS)[:, None]
    points = np.tile(NOISE_GM_ID, (len(LENGTHS), 1))
    arrays.update(
        noise_gm_id=points, noise_id_w=1e-6 * inverse / points, noise_vgs=base + 2 / points,
        noise_vdsat=2 / points, gamma=0.6 + 0.05 * points + 0.2 * inverse,
        flicker_k=1e-9 * (1 + 0.1 * points) * inverse, flicker_af=np.full(points.shape, 0.9),
        noise_gm_id_target=np.array(NOISE_GM_ID), noise_vds=np.array(1.65),
    )

    arrays.update(
        l=np.array(LENGTHS), vgs=VGS, vds=np.array(VDS), vsb=np.array(VSB),
        junction_vr=JUNCTION_VR, cj_area=1e-15 * (1 - 0.1 * JUNCTION_VR),
        cj_perimeter=1e-16 * (1 - 0.05 * JUNCTION_VR),
        kind=np.array(kind), corner=np.array(corner), temp=np.array(float(temp)),
        width=np.array(2 * UNIT[kind]), fingers=np.array(2),
    )
    return arrays


# avt of 11, 12, 13 and 14 mV um, whose root mean square is sqrt(157.5) mV um
def mismatch(kind):
    lengths = np.array(LENGTHS)
    avt = 0.001 * np.array([11.0, 12.0, 13.0, 14.0])
    return {
        "l": lengths, "sigma_dvth": avt / np.sqrt(2 * UNIT[kind] * lengths), "avt": avt,
        "pooled_avt": np.array(np.sqrt(np.mean(avt ** 2))), "pairs": np.array(100), "seed": np.array(1),
        "kind": np.array(kind), "corner": np.array("tt"), "temp": np.array(27.0),
        "width": np.array(2 * UNIT[kind]), "fingers": np.array(2),
    }


def save(root, kind, file, arrays):
    folder = Path(root) / kind
    folder.mkdir(parents=True, exist_ok=True)
    np.savez(folder / file, **arrays)
    return folder / file


def write(root, kinds=KINDS, corners=CORNERS, temps=TEMPERATURES, threshold=None):
    root = Path(root)
    for kind in kinds:
        for corner in corners:
            for temp in temps:
                save(root, kind, name(corner, temp), table(kind, corner, temp, threshold))
        save(root, kind, "mismatch.npz", mismatch(kind))
    manifest = {"kinds": list(kinds), "corners": list(corners), "temperatures": list(temps),
                "lengths": list(LENGTHS)}
    (root / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return root
