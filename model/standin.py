"""Stand-in tap step responses at the pad, for developing and testing the model without transistor runs."""

import functools

import numpy as np
from scipy.signal import fftconvolve

import link

MAIN_CURRENT = 12e-3        # A
CODE_CURRENT = 0.2e-3       # A a code
LOAD = 47.0                 # ohm per side
PAD_CAPACITANCE = 300e-15   # F per side, driver and pad
EDGE = 40e-12               # s, 0-100 % of the tap current
STEP_TIME = 1e-9            # s
RECORD = 16e-9              # s


def current_edge(t, start, edge=EDGE):
    """Raised-cosine rise from 0 to 1 starting at start."""
    x = np.clip((t - start) / edge, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


@functools.lru_cache(maxsize=4)
def _pad_impedance(load, pad_capacitance, channel_kind):
    """Impulse response (per link.STEP) and DC value of the impedance that the taps drive."""
    f, (a, b, c, d) = link.abcd_grid(channel_kind)
    load_far = link.load_impedance(f)
    z_in = (a * load_far + b) / (c * load_far + d)
    z = 1 / (1 / (2 * load) + 2j * np.pi * f * pad_capacitance / 2 + 1 / z_in)
    return float(z[0].real), np.fft.irfft(z, link.TRANSFORM)[:link.IMPULSE_KEPT]


def pad_step(current, start=STEP_TIME, record=RECORD, edge=EDGE, load=LOAD,
             pad_capacitance=PAD_CAPACITANCE, channel_kind="netlist"):
    """Differential pad voltage when a tap's current (signed) switches sides at start.

    The tap is a Norton source of the differential current into 2 x load, the pad capacitance
    and the channel's input impedance with the far-end load behind it.
    """
    t = np.arange(0, record, link.STEP)
    dc, impulse = _pad_impedance(load, pad_capacitance, channel_kind)
    drive = current * np.diff(current_edge(t, start, edge), prepend=0.0)
    return t, -0.5 * current * dc + np.cumsum(fftconvolve(drive, impulse[:t.size])[:t.size])


def tap_steps(main_sign=1.0, skew=(0.0, 3e-12, -2e-12), channel_kind="netlist"):
    """Pad steps of main (FFE off), post at code 31 and pre at code 15, as link.PadStep objects.

    skew moves each tap's current edge (main, post, pre) from STEP_TIME. main_sign = -1 plants
    the main pair's outputs crossed in the driver.
    """
    currents = {"main": main_sign * MAIN_CURRENT,
                "post": -link.FULL_CODE["post"] * CODE_CURRENT,
                "pre": -link.FULL_CODE["pre"] * CODE_CURRENT}
    steps = {}
    for (tap, current), shift in zip(currents.items(), skew):
        t, v = pad_step(current, start=STEP_TIME + shift, channel_kind=channel_kind)
        steps[tap] = link.PadStep(t, v, STEP_TIME)
    return steps
