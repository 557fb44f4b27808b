#!/usr/bin/env python3
"""Post of the lpf4 thd bench: thd_db (Table 2) from $SIGNOFF_DIR/lpf4_thd.txt (the linearized
window of v(outp,outn)), checked against the deck's own 'thd_fourier_db = ...' (ngspice's fourier)
in $SIGNOFF_DIR/run.log: more than 1 dB apart fails. The tone is the deck's (benches/lpf4/thd.sp).
Run from the repository root."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.fft import post  # noqa: E402

F0 = 20e6   # Hz: the tone of thd.sp

sys.exit(post(os.environ.get("SIGNOFF_DIR"), "thd", F0))
