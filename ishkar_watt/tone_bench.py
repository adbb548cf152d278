"""Tone bench: product terms of 10 and 11 kHz tones on the transistors, and their SFDR against the model's."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, model, model_bench, spice

DECK = "benches/tones.sp"
START, STOP = 0.1e-3, 1.1e-3      # whole 1 kHz periods after start-up and the filter's settling


def record_spectrum(times, values, start, stop, step=model.STEP_GRID):
    """Spectrum of a simulator record over start..stop, resampled onto the model's time grid."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times[0] > start or times[-1] < stop:
        raise measure.MeasureError(f"record covers {times[0]:.6g} to {times[-1]:.6g} s, not {start:g} to {stop:g} s")
    grid = start + np.arange(int(round((stop - start) / step))) * step
    return model.spectrum(np.interp(grid, times, values), step)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().rstrip()
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    try:
        spice.run(model_bench.block_deck(DECK, header, netlist), folder, "tones", timeout=90 * 60)
        times, values = measure.read_record(folder / "tones.dat")
        figures = measure.tones(times, values, START, STOP)

        # SFDR OVER THE SAME WINDOW
        freqs, amplitudes = record_spectrum(times, values, START, STOP)
        transistor, transistor_spur = model.sfdr_db(freqs, amplitudes)
        params = model_bench.fit_blocks(header, netlist, folder / "blocks")
        freqs, amplitudes = model.tone_run(params, settle_time=START, length=STOP - START)
        modelled, model_spur = model.sfdr_db(freqs, amplitudes)
    except (spice.SimulationError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"tone bench: {error}", file=sys.stderr)
        return 1
    figures.update({"sfdr_transistor_db": transistor, "spur_transistor_khz": transistor_spur / 1e3,
                    "sfdr_model_db": modelled, "spur_model_khz": model_spur / 1e3,
                    "sfdr_agree_db": abs(modelled - transistor)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
