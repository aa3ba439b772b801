#!/usr/bin/env python3
"""Eye figures of the tran bench."""

import os
import sys
from pathlib import Path

# Put this checkout ahead of any other installed copy of tayfin.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from tayfin import eye  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("eye.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        found = eye.measure(Path(folder) / eye.WAVEFORM)
    except eye.EyeError as error:
        print(f"eye.py: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {found.height * 1e3:.4f}")
    print(f"eye_width_ui = {found.width:.4f}")
    print(f"eye_delay_ui = {found.delay_ui:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
