#!/usr/bin/env python3
"""Post of the lpf4 im3 bench: im3_dbc (Table 3) from $SIGNOFF_DIR/lpf4_im3.txt (the linearized
window of v(outp,outn)), the product 2 f1 - f2 against the smaller tone's output, and the levels
tone1_dbv, tone2_dbv, im3_dbv (rms). The tones are the deck's (benches/lpf4/im3.sp). Run from the
repository root."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.fft import post  # noqa: E402

STEP = 4.375e6          # Hz: the channel step
F1 = 100e6 - 2 * STEP   # 91.25 MHz
F2 = 100e6 - 4 * STEP   # 82.5 MHz; 2 F1 - F2 = 100 MHz

sys.exit(post(os.environ.get("SIGNOFF_DIR"), "im3", F1, F2))
