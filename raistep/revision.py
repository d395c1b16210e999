# Revision of the working tree

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """Short hash of HEAD, noting uncommitted changes to tracked files."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown revision"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
