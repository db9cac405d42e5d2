"""FFE training on the statistical eye: coordinate ascent over the post and pre codes."""

from dataclasses import dataclass, field

import link
import stateye

# Widths closer than the eye's fine phase step are ties, and the height decides. The step is
# given in UI at 4 Gb/s.
WIDTH_RESOLUTION = stateye.FINE_STEP / link.UI


@dataclass
class Step:
    """One evaluation of the training: the codes tried and their eye (height in V)."""
    sweep: int
    tap: str
    pre: int
    post: int
    width_ui: float
    height: float
    repeated: bool = False
    kept: bool = False


@dataclass
class Training:
    pre: int
    post: int
    eye: stateye.Eye
    trace: list = field(default_factory=list)
    evaluations: int = 0
    ranges: dict = field(default_factory=dict)

    def summary(self):
        return (f"trained codes pre {self.pre}, post {self.post} after {self.evaluations} eyes; "
                + self.eye.summary())

    def range_ends(self):
        """Trained codes at an end of the range tried: (tap, code, "lowest" or "highest")."""
        ends = []
        for tap, code in (("pre", self.pre), ("post", self.post)):
            if tap not in self.ranges:
                raise ValueError(f"the training holds no {tap} range")
            lowest, highest = self.ranges[tap]
            if code == lowest:
                ends.append((tap, code, "lowest"))
            if code == highest:
                ends.append((tap, code, "highest"))
        return ends


def score(eye):
    return (round(eye.width_ui * eye.repeat / WIDTH_RESOLUTION), eye.height)


def _codes(name, codes, tap):
    codes = list(codes)
    if not codes:
        raise ValueError(f"no {name} codes to try")
    for code in codes:
        link.code_weight(tap, code)
    return codes


def train(model, pre_codes=range(16), post_codes=range(32), **eye_options):
    """Coordinate ascent from FFE off: full sweeps of post, then pre, until neither moves.

    A sweep moves the codes only to a strictly better eye, so equal eyes keep the codes
    that were there first. Every eye is kept in the trace in the order it was taken; an
    eye met again is taken from the cache and marked repeated.
    """
    if not isinstance(model, stateye.StatisticalEye):
        raise ValueError("train needs a stateye.StatisticalEye")
    pre_codes = _codes("pre", pre_codes, "pre")
    post_codes = _codes("post", post_codes, "post")
    cache = {}
    trace = []

    def evaluate(pre, post, sweep, tap):
        repeated = (pre, post) in cache
        if not repeated:
            cache[pre, post] = model.eye(pre, post, **eye_options)
        eye = cache[pre, post]
        trace.append(Step(sweep, tap, pre, post, eye.width_ui, eye.height, repeated))
        return eye

    current = (0, 0)
    best = evaluate(*current, 0, "start")
    trace[-1].kept = True
    sweep = 0
    while True:
        moved = False
        for tap, codes in (("post", post_codes), ("pre", pre_codes)):
            sweep += 1
            chosen = None
            for code in codes:
                candidate = (current[0], code) if tap == "post" else (code, current[1])
                eye = evaluate(*candidate, sweep, tap)
                if score(eye) > score(best) or (candidate == current and chosen is None):
                    best, chosen = eye, len(trace) - 1
            if chosen is not None:
                trace[chosen].kept = True
                found = (trace[chosen].pre, trace[chosen].post)
                moved = moved or found != current
                current = found
        if not moved:
            break

    return Training(pre=current[0], post=current[1], eye=cache[current], trace=trace, evaluations=len(cache),
                    ranges={"pre": (min(pre_codes), max(pre_codes)), "post": (min(post_codes), max(post_codes))})


def exhaustive(model, pre_codes=range(16), post_codes=range(32), **eye_options):
    """Best codes over every pair, by the same score; the first of equal eyes in pre-major order."""
    pre_codes = _codes("pre", pre_codes, "pre")
    post_codes = _codes("post", post_codes, "post")
    best = None
    for pre in pre_codes:
        for post in post_codes:
            eye = model.eye(pre, post, **eye_options)
            if best is None or score(eye) > score(best[2]):
                best = (pre, post, eye)
    return best
