# ngspice run folder set-up

import os
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled device models on one thread."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1\n"] + [f"osdi {osdi / name}\n" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("".join(lines))
