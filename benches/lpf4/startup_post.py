#!/usr/bin/env python3
"""Post of the lpf4 startup bench: the settling time after power-down release."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.settle import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR")))
