"""Paths into the IHP SG13G2 kit"""

import os


def pdk_root():
    """Kit folder, from PDK_ROOT"""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(path):
        raise FileNotFoundError(f"no ihp-sg13g2 kit under {root}")
    return path


def model_lib(name):
    """Full path of one of the kit's ngspice model libraries"""
    return os.path.join(pdk_root(), "libs.tech", "ngspice", "models", name)


def write_spiceinit(folder):
    """Write a .spiceinit that loads the kit's compiled models, one thread"""
    osdi = os.path.join(pdk_root(), "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for name in ("psp103.osdi", "r3_cmc.osdi"):
            handle.write(f"osdi '{os.path.join(osdi, name)}'\n")
