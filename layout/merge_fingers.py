# Parallel finger merge for the txout extraction

import re
import sys
from collections import defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(text):
    """Return the netlist with each set of parallel MOS fingers as one device of ng fingers.

    Magic writes every finger of a multi-finger device as its own transistor. Fingers whose
    drain and source (in either order), gate, body, model and other parameters (length,
    pre_layout) agree are joined, with their widths, junction areas and perimeters summed, so
    the netlist simulates the device count of the schematic. Every other line is kept as it is.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise ValueError("no .ends line")

    kept, groups = [], defaultdict(list)
    for number, line in enumerate(lines[:ends[0]], 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, body, model = words[1:6]
            try:
                params = dict(word.split("=", 1) for word in words[6:])
            except ValueError:
                raise ValueError(f"line {number}: a parameter without '='") from None
            missing = [name for name in SUMMED + ("l",) if name not in params]
            if missing:
                raise ValueError(f"line {number}: {', '.join(missing)} missing")
            if "ng" in params or "m" in params:
                raise ValueError(f"line {number}: the finger is already multiplied")
            others = tuple(sorted((name, value(text)) for name, text in params.items() if name not in SUMMED))
            key = (min(drain, source), max(drain, source), gate, body, model, others)
            groups[key].append((drain, source, params))
        else:
            kept.append(line)

    # write one device for each group, in the first finger's orientation
    merged = []
    for index, (key, fingers) in enumerate(groups.items()):
        _, _, gate, body, model, _ = key
        drain, source, first = fingers[0]
        sums = dict.fromkeys(SUMMED, 0.0)
        for finger_drain, _, params in fingers:
            # a finger drawn the other way round has its drain junction on our source
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if finger_drain != drain else {}
            for name in SUMMED:
                sums[name] += value(params[swap.get(name, name)])
        others = " ".join(f"{name}={text}" for name, text in first.items() if name not in SUMMED)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} w={sums['w']:.6g} {others} "
                      f"ng={len(fingers)} ad={sums['ad']:.6g} as={sums['as']:.6g} "
                      f"pd={sums['pd']:.6g} ps={sums['ps']:.6g}")
    fingers = sum(len(group) for group in groups.values())
    body = ["* parallel MOS fingers merged by layout/merge_fingers.py"] + kept + merged + lines[ends[0]:]
    return "\n".join(body) + "\n", fingers, len(merged)


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        text, fingers, devices = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(text)
    print(f"{source}: {fingers} MOS fingers merged into {devices} devices in {target}")


if __name__ == "__main__":
    main()
