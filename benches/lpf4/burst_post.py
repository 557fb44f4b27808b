#!/usr/bin/env python3
"""Post of the lpf4 burst bench: tsettle_worst_ns (architecture Table 2) and each burst's tsettle from
$SIGNOFF_DIR/lpf4_burst.txt; then the replica's settling after each release, rep_tsettle_worst_ns,
from $SIGNOFF_DIR/lpf4_burst_rep.txt by the same rule (reference rep_op_mv, the replica's .op),
the hold time that the tuning interface rule asks of the receiver. Run from the repository root."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.settle import post, post_replica  # noqa: E402

code = post(os.environ.get("SIGNOFF_DIR"), bursts=8)
sys.exit(code or post_replica(os.environ.get("SIGNOFF_DIR"), bursts=8))
