# Corner header tests

import re
import subprocess
from pathlib import Path

import pytest

from raistep import corners
from raistep.spice import write_spiceinit

CASES = Path(__file__).resolve().parent / "cases"


def kit_sections(library):
    text = (corners.models_folder() / library).read_text()
    return set(re.findall(r"^\.lib\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def lib_lines(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(".lib")]


def test_slow_corner_header():
    settings = corners.locked_corner("slow")
    assert settings == {"process": "ss", "res": "wcs", "cap": "wcs", "temp": 125, "vdd": 1.14}
    text = corners.header(**settings)
    models = corners.models_folder()
    assert lib_lines(text) == [[str(models / "cornerMOSlv.lib"), "mos_ss"],
                               [str(models / "cornerRES.lib"), "res_wcs"],
                               [str(models / "cornerCAP.lib"), "cap_wcs"],
                               [str(models / "cornerDIO.lib"), "dio_ss"]]
    assert ".temp 125\n" in text
    assert ".param vdd=1.14\n" in text


def test_cross_corner_takes_typical_passives_and_diodes():
    text = corners.header(**corners.locked_corner("fs"))
    sections = [section for _, section in lib_lines(text)]
    assert sections == ["mos_fs", "res_typ", "cap_typ", "dio_tt"]
    assert ".temp -40\n" in text


def test_every_section_exists_in_the_kit():
    mos, res, cap, dio = (kit_sections(name) for name in
                          ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerDIO.lib"))
    for process in corners.PROCESSES:
        for passive in corners.PASSIVES:
            text = corners.header(process=process, res=passive, cap=passive)
            for library, section in lib_lines(text):
                known = {"cornerMOSlv.lib": mos, "cornerRES.lib": res,
                         "cornerCAP.lib": cap, "cornerDIO.lib": dio}[Path(library).name]
                assert section in known, f"{section} not in {library}"


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        corners.write_header(tmp_path / "header.spice")
    assert not (tmp_path / "header.spice").exists()


def test_wrong_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        corners.header()


@pytest.mark.parametrize("settings", [{"process": "nokit"}, {"process": "SS"}, {"res": "high"},
                                      {"cap": "wcs "}, {"dio": "sf"}, {"vdd": 1140}, {"temp": 398}])
def test_garbled_settings_fail(settings):
    with pytest.raises(ValueError):
        corners.header(**settings)


def test_unknown_or_garbled_corner_fails():
    with pytest.raises(KeyError, match="nokit"):
        corners.locked_corner("nokit")
    assert corners.locked_corner("tt", CASES / "corners_missing_process.toml")["process"] == "tt"
    with pytest.raises(KeyError, match="process"):
        corners.locked_corner("slow", CASES / "corners_missing_process.toml")


def drain_current(folder, **settings):
    """Return vdd and the saturation current of a 1 um kit NMOS under a header."""
    folder.mkdir()
    write_spiceinit(folder)
    corners.write_header(folder / "header.spice", **settings)
    (folder / "device.sp").write_text(
        "Corner header check\n.include header.spice\n"
        "vsup d 0 {vdd}\nxm d d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"
        ".control\nop\nlet supply = v(d)\nlet current = -i(vsup)\n"
        'echo "supply = $&supply"\necho "current = $&current"\n.endc\n.end\n')
    result = subprocess.run(["ngspice", "-b", "device.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(supply|current) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"supply", "current"}, result.stdout[-2000:]
    return float(figures["supply"]), float(figures["current"])


def test_header_sets_supply_and_process(tmp_path):
    print("\n    ngspice: one NMOS at ss and at ff, 1.14 V", flush=True)
    slow_supply, slow_current = drain_current(tmp_path / "ss", process="ss", vdd=1.14, temp=27)
    fast_supply, fast_current = drain_current(tmp_path / "ff", process="ff", vdd=1.14, temp=27)
    print(f"    ss {slow_current * 1e6:.1f} uA, ff {fast_current * 1e6:.1f} uA", flush=True)
    assert slow_supply == pytest.approx(1.14, abs=1e-9)
    assert fast_supply == pytest.approx(1.14, abs=1e-9)
    assert 1.1 < fast_current / slow_current < 2
