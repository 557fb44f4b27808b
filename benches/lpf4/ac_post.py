#!/usr/bin/env python3
"""Post of the lpf4 ac bench: the Table 2 figures from its wrdata file, fc checked against the deck's own."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.butter import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR")))
