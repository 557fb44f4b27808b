#!/usr/bin/env python3
"""Post of the lpf4 thd bench: thd by coherent FFT, checked against ngspice's fourier."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.fft import post  # noqa: E402

F0 = 20e6   # Hz: the tone of thd.sp

sys.exit(post(os.environ.get("SIGNOFF_DIR"), "thd", F0))
