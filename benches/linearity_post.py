"""INL and DNL of both sub-DACs from the DC sweep that linearity.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wimpel import print_figures  # noqa: E402
from wimpel.linearity import worst_of  # noqa: E402
from wimpel.waveform import read_wrdata  # noqa: E402

record = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "linearity.txt", vectors=2)
worst = worst_of(record.values[0], record.values[1])
print_figures({"inl_lsb": worst.inl_lsb, "dnl_lsb": worst.dnl_lsb})
