from pathlib import Path

import numpy as np

from icepole.schema import KINDS, table_name

CORNER = "tt"
TEMP = 27
VDS = 1.65
VSB = 0.0
FLOOR = 1e-12


def typical(root):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    root = Path(root)
    written = []
    for kind in KINDS:
        table = np.load(root / kind / table_name(CORNER, TEMP))
        drain = int(np.argmin(np.abs(table["vds"] - VDS)))
        bulk = int(np.argmin(np.abs(table["vsb"] - VSB)))
        figure, axes = plt.subplots(1, 3, figsize=(15, 4.8), constrained_layout=True)
        # one colour a length along a colormap, since the default cycle repeats after ten
        colours = plt.cm.viridis(np.linspace(0, 0.95, len(table["l"])))
        for index, length in enumerate(table["l"]):
            current = table["id_w"][index, drain, bulk]
            keep = current > FLOOR
            gm_id = table["gm_id"][index, drain, bulk][keep]
            label = f"L = {length:g} um"
            axes[0].semilogy(gm_id, current[keep] * 1e6, label=label, color=colours[index])
            axes[1].semilogy(gm_id, table["gm_gds"][index, drain, bulk][keep], label=label, color=colours[index])
            axes[2].semilogy(gm_id, table["ft"][index, drain, bulk][keep] / 1e6, label=label, color=colours[index])
        for axis, name in zip(axes, ("ID/W (uA/um)", "gm/gds", "fT (MHz)")):
            axis.set_xlabel("gm/ID (1/V)")
            axis.set_ylabel(name)
            axis.grid(True, which="both", alpha=0.3)
        axes[0].legend(fontsize=8)
        figure.suptitle(f"{kind}, {CORNER}, {TEMP} C, |VDS| = {VDS:g} V, |VSB| = {VSB:g} V")
        path = root / f"{kind}_{CORNER}_{TEMP}C.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written
