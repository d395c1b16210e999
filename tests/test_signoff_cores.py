# Cores of the sign-off runs

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORES = 8


def shares():
    """The configuration names and core counts of SIGNOFF_CORES in the Makefile."""
    found = re.findall(r"^SIGNOFF_CORES := (.*)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert len(found) == 1, "the Makefile must set SIGNOFF_CORES once"
    return {name: int(count) for name, count in (item.split("=") for item in found[0].split())}


def test_every_configuration_has_a_share():
    configurations = {path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")}
    given = shares()
    print(f"configurations {sorted(configurations)}, shares {given}", flush=True)
    assert set(given) == configurations
    assert all(count >= 1 for count in given.values())
    assert sum(given.values()) == CORES


def test_each_run_gets_its_own_share():
    text = subprocess.run(["make", "-n", "--no-print-directory", "-W", "Makefile", "signoff"], cwd=ROOT,
                          capture_output=True, text=True).stdout
    assert 'signoff run $config -j $cores' in text
    assert 'sed -n "s/^$name=//p"' in text

