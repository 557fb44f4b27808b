#!/usr/bin/env python3
"""Post of the lpf4 startup bench: tsettle_ns (architecture Table 2) from $SIGNOFF_DIR/lpf4_startup.txt
(wrdata of v(pd) and v(outp,outn)), with vd_op_mv and pd_high_v from $SIGNOFF_DIR/run.log. Run from
the repository root."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.settle import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR")))
