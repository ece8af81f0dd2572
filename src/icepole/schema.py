KINDS = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}
QUANTITIES = ("id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cgd_w", "cgs_w", "cdg_w", "cdd_w", "cds_w", "csg_w", "csd_w",
              "css_w", "vth", "vdsat", "gmb_id",
              "isub_id", "gsub_gds")


def table_name(corner, temp):
    return f"{corner}_{temp}C.npz"
