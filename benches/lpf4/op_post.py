#!/usr/bin/env python3
"""Post of the lpf4 op bench: vt - vsl of every Gm cell at its signal inverter, and their spread."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.rails import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR")))
