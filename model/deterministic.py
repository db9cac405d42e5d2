"""The model's far-end eye on the lane's own PRBS7 bits, measured as the lane bench measures it."""

import sys
from pathlib import Path

import numpy as np

import link

BENCH = Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import measure  # noqa: E402

LEAD = 64           # zero bits ahead of the PRBS (the lane idles at zero), a whole number of half-words
TRAIL = 16          # PRBS bits sent after the last compared one
SEARCH = 3e-9       # s of alignment search after the first PRBS bit leaves the pad


def lane_bits():
    """Bits of the lane deck: idle zeros, then PRBS7 from its first bit on, bit 0 in B0.

    Returns the whole sequence, the index of the first PRBS bit, and the counts of bits
    skipped and compared by the lane.
    """
    # lane.py is imported here, not at the top, because the bench may import this module.
    import lane
    sent = lane.SKIPPED_BITS + lane.COMPARED_BITS
    bits = np.concatenate((np.zeros(LEAD, dtype=int), lane.prbs7(sent + TRAIL)))
    return bits, LEAD, lane.SKIPPED_BITS, lane.COMPARED_BITS


def deterministic_eye(steps, pre=0, post=0, offsets=None):
    """Far-end eye of the model over the lane's compared bits: height (V) and width (UI).

    The waveform is aligned with measure.align_bits on every sent bit and scanned with
    measure.eye_scan from the first compared bit, as in the lane bench.
    """
    bits, first, skipped, compared = lane_bits()
    sent = bits[first:first + skipped + compared]
    t, v = link.waveform(bits, steps, pre, post, offsets)

    start = first * link.UI
    t0, _ = measure.align_bits(t, v, sent, link.UI, (start, start + SEARCH))
    centre = t0 + skipped * link.UI
    eye = measure.eye_scan(t, v, sent[skipped:], centre, link.UI)
    return {"height": eye["height_at_centre"], "width_ui": eye["width_ui"], "t": t, "v": v,
            "t0": t0, "centre": centre + eye["centre"]}


def agreement(model_height, model_width_ui, lane_height, lane_width_ui):
    """|model - transistors| / transistors in %, for the eye height and width."""
    figures = {}
    for name, model, lane in (("height", model_height, lane_height), ("width", model_width_ui, lane_width_ui)):
        model, lane = float(model), float(lane)
        if not (np.isfinite(model) and np.isfinite(lane)):
            raise ValueError(f"eye {name} is not finite (model {model}, transistors {lane})")
        if lane <= 0:
            raise ValueError(f"the transistors' eye {name} is {lane}, so agreement is undefined")
        figures[f"model_{name}_err_pct"] = 100 * abs(model - lane) / lane
    return figures
