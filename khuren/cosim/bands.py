# ==============================================================================
# bands.py: band tables for the logic bench
# ==============================================================================
import argparse
import json
from pathlib import Path

import numpy as np

from khuren.model.parameters import COARSE_CODES, FINE_CODES, Parameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# ------------------------------------------------------------------ dco and tdc bench figures
# Schematic figures of the results table (Khuren, section 1): range (Hz), fine span (bands)
# and TDC step (s) at each corner.
FIGURES = {
    "tt":   {"low": 3.679e9, "high": 4.311e9, "span": 1.460, "step": 12.15e-12},
    "slow": {"low": 3.516e9, "high": 4.124e9, "span": 1.424, "step": 12.44e-12},
    "fast": {"low": 3.876e9, "high": 4.524e9, "span": 1.537, "step": 12.57e-12},
}
TEMPERATURE = {"tt": 27.0, "slow": 125.0, "fast": -40.0}

# The tt range with a fine span of 127/89 bands, so the band step is 89 LSB
# (design review, B1).
FIGURES["b89"] = dict(FIGURES["tt"], span=127 / 89)
TEMPERATURE["b89"] = 27.0
TEMP_COEFFICIENT = -120e3


def lc_table(low, high, span):
    """Band edges of an LC tank whose coarse and fine units are fixed capacitances.

    f = high / sqrt(1 + a*coarse + b*(127 - fine)), with b*127/a = span, so the
    fine span in bands is the same at every code and the range ends at low.
    """
    unit = ((high / low) ** 2 - 1) / (COARSE_CODES - 1 + span)
    fine_unit = span * unit / (FINE_CODES - 1)
    coarse = np.arange(COARSE_CODES)
    band_high = high / np.sqrt(1 + unit * coarse)
    band_low = high / np.sqrt(1 + unit * coarse + fine_unit * (FINE_CODES - 1))
    return band_low, band_high


def parameters(corner):
    figures = FIGURES[corner]
    band_low, band_high = lc_table(figures["low"], figures["high"], figures["span"])
    step = figures["step"]
    edges = (np.arange(1, 9) - 4.5) * step
    return Parameters(
        corner=corner,
        band_low=band_low,
        band_high=band_high,
        tdc_edges=edges,
        early_edge=-4.5 * step,
        late_edge=4.5 * step,
        dither_step=step / 8,
        temp_coefficient=np.full(COARSE_CODES, TEMP_COEFFICIENT),
        temperature=TEMPERATURE[corner],
        sources={
            "bands": "dco bench (schematic), range and fine span of the results table (Khuren, section 1), LC-law fit",
            "tdc_edges": "tdc bench (schematic), step of the results table (Khuren, section 1), ideal edges centred on code 4",
            "dither_step": "one eighth of the TDC step (architecture, section 3)",
            "temp_coefficient": "assumed -120 kHz/K in every band, no dco temperature run on hand",
        },
    )


# ------------------------------------------------------------------ dco bench band tables
# The dco bench writes bands.csv with the frequency at fine 0 and 127 of every
# coarse code. The binary coarse bank's steps differ at its carries, which the
# LC-law tables above do not show. The crossing ff_wcs has no tdc run, so it
# takes the fast corner's TDC step.
DCO_TDC = {"tt": "tt", "slow": "slow", "fast": "fast", "ff_wcs": "fast"}
DCO_TEMPERATURE = {"tt": 27.0, "slow": 125.0, "fast": -40.0, "ff_wcs": -40.0}


def read_band_csv(path):
    """band_low and band_high (Hz) of every coarse code from a dco bench bands.csv."""
    path = Path(path)
    rows = [line.split(",") for line in path.read_text().split("\n")[1:] if line.strip()]
    if path.read_text().split("\n")[0].strip() != "coarse,f_fine0_ghz,f_fine127_ghz":
        raise ValueError(f"{path} does not start with the dco bench's header")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if table.shape != (COARSE_CODES, 3) or not np.array_equal(table[:, 0], np.arange(COARSE_CODES)):
        raise ValueError(f"{path} does not hold the {COARSE_CODES} coarse codes in order")
    return table[:, 1] * 1e9, table[:, 2] * 1e9


def measured(corner, path, run):
    band_low, band_high = read_band_csv(path)
    step = FIGURES[DCO_TDC[corner]]["step"]
    edges = (np.arange(1, 9) - 4.5) * step
    return Parameters(
        corner=corner,
        band_low=band_low,
        band_high=band_high,
        tdc_edges=edges,
        early_edge=-4.5 * step,
        late_edge=4.5 * step,
        dither_step=step / 8,
        temp_coefficient=np.full(COARSE_CODES, TEMP_COEFFICIENT),
        temperature=DCO_TEMPERATURE[corner],
        sources={
            "bands": f"dco bench bands.csv of {run} (banks extracted, vdda from the regulator), fine codes linear",
            "tdc_edges": f"tdc bench (schematic), {DCO_TDC[corner]} step of the results table (Khuren, section 1), "
                         "ideal edges centred on code 4",
            "dither_step": "one eighth of the TDC step (architecture, section 3)",
            "temp_coefficient": "assumed -120 kHz/K in every band",
        },
    )


def write_measured(corner, path, run, folder=CASES):
    data = measured(corner, path, run).to_dict()
    data = {"note": f"Generated by khuren/cosim/bands.py from the dco bench band table of {run} at {corner}.",
            **data}
    target = Path(folder) / f"bands_dco_{corner}.json"
    target.write_text(json.dumps(data, indent=1) + "\n")
    return target


def write(corner, folder=CASES):
    params = parameters(corner)
    data = params.to_dict()
    source = "tt, with the fine span set to 127/89 bands (band step 89 LSB)" if corner == "b89" else corner
    data = {"note": f"Generated by khuren/cosim/bands.py from the dco and tdc bench figures of the results "
                    f"table (Khuren, section 1) at {source}. No dco bench band table was on hand.", **data}
    path = Path(folder) / f"bands_{corner}.json"
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def fine_step_hz(params, coarse, fine=64):
    return params.frequency(coarse, fine + 1) - params.frequency(coarse, fine)


def main():
    parser = argparse.ArgumentParser(description="write the band tables of the logic bench")
    parser.add_argument("--folder", default=str(CASES))
    parser.add_argument("--dco", nargs=3, metavar=("CORNER", "CSV", "RUN"),
                        help="write bands_dco_CORNER.json from a dco bench bands.csv made by RUN")
    args = parser.parse_args()
    if args.dco:
        corner, path, run = args.dco
        target = write_measured(corner, path, run, args.folder)
        params = Parameters.from_json(target)
        steps = -np.diff(params.band_low) / ((params.band_high - params.band_low)[:-1] / 127)
        print(f"{target}: band steps {steps.min():.1f} to {steps.max():.1f} LSB, at the carries "
              + ", ".join(f"{carry}-{carry + 1} {steps[carry]:.1f}" for carry in (15, 31, 47)))
        return
    for corner in FIGURES:
        path = write(corner, args.folder)
        params = Parameters.from_json(path)
        coarse = int(np.argmin(np.abs(params.table()[:, 64] - 4e9)))
        print(f"{path}: coarse {coarse} at 4.0 GHz, fine step {fine_step_hz(params, coarse) / 1e3:.1f} kHz, "
              f"band step {(params.band_low[coarse] - params.band_low[coarse + 1]) / 1e6:.2f} MHz")


if __name__ == "__main__":
    main()
