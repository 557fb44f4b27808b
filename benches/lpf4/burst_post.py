#!/usr/bin/env python3
"""Post of the lpf4 burst bench: the settling of each burst, and of the replica after each release."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from euclay.measure.settle import post, post_replica  # noqa: E402

code = post(os.environ.get("SIGNOFF_DIR"), bursts=8)
sys.exit(code or post_replica(os.environ.get("SIGNOFF_DIR"), bursts=8))
