# Training trace from the logic bench

import re
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

TOP_CODE = 12
STATUSES = ("done", "fail", "timeout")

TRACE_LINE = re.compile(r"^trace code (\S+) errors (\S+)\s*$")
CODE_LINE = re.compile(r"^trained_code = (\S+)\s*$")
STATUS_LINE = re.compile(r"^training = (\S+)\s*$")


@dataclass(frozen=True)
class Training:
    errors: dict     # code -> error count of its window
    code: int
    status: str


def _whole(text, what):
    if not re.fullmatch(r"[0-9]+", text):
        raise ValueError(f"{what} {text!r} is not a whole number")
    return int(text)


def parse(text):
    """Read the trace, the trained code and the status that the logic bench prints in train mode.

    Every code from 0 to 12 must have exactly one trace line unless training timed out, and the
    trained code and status must each appear exactly once.
    """
    errors, codes, statuses = {}, [], []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("trace"):
            match = TRACE_LINE.match(line)
            if not match:
                raise ValueError(f"unreadable trace line {line!r}")
            code = _whole(match.group(1), "trace code")
            if code > TOP_CODE:
                raise ValueError(f"trace code {code} is above {TOP_CODE}")
            if code in errors:
                raise ValueError(f"trace code {code} appears twice")
            errors[code] = _whole(match.group(2), "error count")
        elif line.startswith("trained_code"):
            match = CODE_LINE.match(line)
            if not match:
                raise ValueError(f"unreadable line {line!r}")
            codes.append(_whole(match.group(1), "trained code"))
        elif line.startswith("training ="):
            match = STATUS_LINE.match(line)
            if not match or match.group(1) not in STATUSES:
                raise ValueError(f"unreadable line {line!r}")
            statuses.append(match.group(1))

    # check completeness
    if len(codes) != 1 or len(statuses) != 1:
        raise ValueError(f"expected one trained_code and one training line, found {len(codes)} and {len(statuses)}")
    code, status = codes[0], statuses[0]
    if code > TOP_CODE:
        raise ValueError(f"trained code {code} is above {TOP_CODE}")
    if status != "timeout" and sorted(errors) != list(range(TOP_CODE + 1)):
        missing = sorted(set(range(TOP_CODE + 1)) - set(errors))
        raise ValueError(f"training {status} without a trace line for codes {missing}")
    return Training(errors, code, status)


def write_trace(training, path):
    """Write the trace as two columns, code and error count."""
    lines = ["# code errors"] + [f"{code} {count}" for code, count in sorted(training.errors.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def plot(training, path, title):
    """Plot error count against code, marking the trained code."""
    codes = sorted(training.errors)
    counts = [training.errors[code] for code in codes]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.bar(codes, [max(count, 0.5) for count in counts], color=["tab:green" if count == 0 else "tab:red"
                                                                    for count in counts])
    axes.axvline(training.code, color="black", linewidth=1.2, linestyle="--",
                 label=f"trained code {training.code} ({training.status})")
    axes.set_yscale("log")
    axes.set_xticks(range(TOP_CODE + 1))
    axes.set_xlabel("post code")
    axes.set_ylabel("errors in the window (0 drawn at 0.5)")
    axes.set_title(title)
    axes.legend(loc="upper right")
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return str(path)
