#!/usr/bin/env python3
"""Loop gain of a loop inside a cell (see ishkar_watt.loopgain); usage: tools/loopgain.py FIXTURE.sp"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishkar_watt.loopgain import main  # noqa: E402

sys.exit(main())
