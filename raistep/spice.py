# ngspice run folder set-up

import os
import sys
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled device models on one thread."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1\n"] + [f"osdi {osdi / name}\n" for name in OSDI_MODELS]
    (Path(folder) / ".spiceinit").write_text("".join(lines))


def read_signoff_netlist(bench):
    """Read the netlist that signoff hands every command bench, and return its path.

    A bench without it stops with a message, because signoff takes figures only from a
    command that read the netlist of the circuit under test.
    """
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit(f"{bench}: SIGNOFF_NETLIST is not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        sys.exit(f"{bench}: cannot read the netlist: {error}")
    print(f"{bench}: netlist {path}, {len(text.splitlines())} lines", flush=True)
    return path
