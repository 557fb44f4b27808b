#!/usr/bin/env python3
"""Post of the lpf4 im3 bench: the two-tone product against the smaller tone, and the levels."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.fft import post  # noqa: E402

STEP = 4.375e6          # Hz: the channel step
F1 = 100e6 - 2 * STEP   # 91.25 MHz
F2 = 100e6 - 4 * STEP   # 82.5 MHz; 2 F1 - F2 = 100 MHz

sys.exit(post(os.environ.get("SIGNOFF_DIR"), "im3", F1, F2))
