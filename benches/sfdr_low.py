"""Tone near fs/16 on the whole circuit, trim at mid code."""

import dacbench as bench
import tone

MID_CODE = 128

corner = bench.Corner()
figures, _ = tone.run(corner, "sfdr_low", tone_bin=7, trim_code=MID_CODE)
bench.emit(**figures, **bench.gate_figures())
