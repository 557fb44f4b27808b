#!/usr/bin/env python3
"""Post of the lpf4 ac bench: Table 2 figures from $SIGNOFF_DIR/lpf4_ac.txt (wrdata of h), fc
checked against the deck's own 'fc_mhz = ...' in $SIGNOFF_DIR/run.log. Run from the repository root."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.butter import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR")))
