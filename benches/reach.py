"""Uncalibrated fc at dac codes 2 and 61, the reference trim at mid scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel

for code in (2, 61):
    fc, _ = channel.ac_response(f"reach_code{code}", code)
    print(f"fc_code{code}_hz = {fc:.2f}")
