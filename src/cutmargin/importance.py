# ============================================================================
#  importance.py   failure probability by mixture importance sampling
# ============================================================================

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.stats import binomtest, norm

from cutmargin import CutmarginError

REACH           = 12.0
SEARCH_ROUNDS   = 6
SEARCH_ANGLE    = 0.05
GRADIENT_STEP   = 0.5
LINE_FACTORS    = (0.85, 0.95, 1.05, 1.2)
WIDEN           = 1.5
NARROW          = 0.6
NOMINAL_SHARE   = 0.1
CONFIDENCE      = 0.95


@dataclass(frozen=True)
class Part:
    """One lobe or written side: its figure, limit and deviation per device at one sigma."""
    name:          str
    figure:        str
    bound:         str
    limit:         float
    sensitivities: tuple

    def margin(self, value):
        """Distance of a value from the limit, positive on the passing side."""
        return value - self.limit if self.bound == "min" else self.limit - value

    def fails(self, figures):
        """A sample whose simulation failed, or that gave no value of the figure, fails."""
        if figures is None or self.figure not in figures:
            return True
        return self.margin(figures[self.figure]) < 0.0


@dataclass
class FailurePoint:
    part:         Part
    point:        np.ndarray
    angle:        float
    rounds:       int
    simulations:  int
    history:      list = field(default_factory=list)

    @property
    def beta(self):
        return float(np.linalg.norm(self.point))


@dataclass(frozen=True)
class Estimate:
    probability:  float
    lower:        float
    upper:        float
    failing:      int
    count:        int

    @property
    def sigma(self):
        return equivalent_sigma(self.probability)

    @property
    def sigma_interval(self):
        return equivalent_sigma(self.upper), equivalent_sigma(self.lower)


def equivalent_sigma(probability):
    """One-sided normal distance with the given tail; infinite for a tail of 0."""
    if probability <= 0.0:
        return math.inf
    return float(norm.isf(probability))


def check_parts(parts, devices):
    if not parts:
        raise CutmarginError("no part to estimate")
    names = [part.name for part in parts]
    if len(set(names)) != len(names):
        raise CutmarginError(f"two parts share a name among {', '.join(names)}")
    for part in parts:
        if part.bound not in ("min", "max"):
            raise CutmarginError(f"part {part.name}: a limit is 'min' or 'max', not '{part.bound}'")
        if not isinstance(part.limit, (int, float)) or not math.isfinite(part.limit):
            raise CutmarginError(f"part {part.name}: the limit '{part.limit}' is no finite number")
        values = np.asarray(part.sensitivities, dtype=float)
        if values.shape != (devices,):
            raise CutmarginError(f"part {part.name}: {values.size} sensitivities for {devices} devices")
        if not np.all(np.isfinite(values)) or not np.any(values):
            raise CutmarginError(f"part {part.name}: the sensitivities are not finite, or all zero")


# ----------------------------------------------------------------------------
#  Most probable failure points
# ----------------------------------------------------------------------------

class Search:
    """Simulations of the search, counted, with a failed one taken as failing."""

    def __init__(self, simulate, devices):
        self.simulate = simulate
        self.devices = devices
        self.count = 0

    def run(self, points):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        if points.shape[1] != self.devices:
            raise CutmarginError(f"a point of {points.shape[1]} shifts for {self.devices} devices")
        found = list(self.simulate(points))
        if len(found) != len(points):
            raise CutmarginError(f"{len(found)} results for {len(points)} simulations")
        self.count += len(points)
        return found


def margin_of(part, figures):
    """Margin of a simulated sample, or None where the simulation failed."""
    if figures is None or part.figure not in figures:
        return None
    value = float(figures[part.figure])
    if not math.isfinite(value):
        return None
    return part.margin(value)


def limit_crossing(betas, margins):
    """Distance along a line where the margin first reaches zero, between
    the nearest failing point and the passing point below it; None without
    such a pair."""
    failing = sorted((beta, margin) for beta, margin in zip(betas, margins) if margin is None or margin < 0.0)
    if not failing:
        return None
    outer = failing[0]
    passing = [(beta, margin) for beta, margin in zip(betas, margins)
               if margin is not None and margin >= 0.0 and beta < outer[0]]
    if not passing:
        return None
    inner = max(passing)
    if outer[1] is None:
        return 0.5 * (inner[0] + outer[0])
    return inner[0] + (outer[0] - inner[0]) * inner[1] / (inner[1] - outer[1])


def failure_points(parts, simulate, devices, reach=REACH, rounds=SEARCH_ROUNDS, angle=SEARCH_ANGLE,
                   step=GRADIENT_STEP, report=None):
    """The most probable failure point of each part, in sigma of each device.

    Each part starts along its sensitivity vector at the linear estimate of
    its distance. Each round finds where the simulated margin reaches zero
    along the current direction, and then the margin's gradient there by
    forward differences. The point is taken once the gradient lies within
    angle radians of the direction, which is then the normal of the failure
    surface, or after the last round. A direction along which the limit is
    not reached within reach sigma is turned by a Hasofer-Lind step from its
    point of least margin. Every part runs in the same batches, which share
    their simulator's sessions.
    """
    check_parts(parts, devices)
    search = Search(simulate, devices)
    nominal = search.run(np.zeros((1, devices)))[0]
    states = []
    for part in parts:
        margin = margin_of(part, nominal)
        if margin is None:
            raise CutmarginError(f"the nominal simulation failed, so {part.name} has no search start")
        if margin < 0.0:
            raise CutmarginError(f"{part.name} already misses its limit of {part.limit:g} at the nominal point "
                                 f"({part.figure} {nominal[part.figure]:g}); its failure is not rare")
        gradient = np.asarray(part.sensitivities, dtype=float) * (1.0 if part.bound == "min" else -1.0)
        direction = -gradient / np.linalg.norm(gradient)
        states.append({"part": part, "direction": direction, "guess": min(reach, margin / np.linalg.norm(gradient)),
                       "beta": None, "reached": False, "least": margin, "angle": math.pi, "rounds": 0,
                       "done": False, "turned": True, "history": []})

    for _ in range(rounds):
        active = [state for state in states if not state["done"]]
        if not active:
            break
        for state in active:
            state["beta"], state["reached"], state["least"] = line_search(state, search, reach)
            state["rounds"] += 1
            state["turned"] = False
        points = []
        for state in active:
            base = state["beta"] * state["direction"]
            points.append(base)
            points.extend(base + step * np.eye(devices))
        found = search.run(np.array(points))
        for index, state in enumerate(active):
            part = state["part"]
            margins = [margin_of(part, figures) for figures in found[index * (devices + 1):(index + 1) * (devices + 1)]]
            if any(margin is None for margin in margins):
                state["done"] = True
                state["history"].append((state["beta"], math.nan))
                continue
            gradient = (np.array(margins[1:]) - margins[0]) / step
            length = float(np.linalg.norm(gradient))
            if length == 0.0:
                state["done"] = True
                continue
            turned = -gradient / length
            state["angle"] = float(math.acos(max(-1.0, min(1.0, float(turned @ state["direction"])))))
            state["history"].append((state["beta"], state["angle"]))
            if report:
                where = "at the limit" if state["reached"] else f"margin {margins[0]:.4g}, limit not reached"
                report(f"  {part.name:<14} round {state['rounds']}: {state['beta']:.3f} sigma, {where}, "
                       f"gradient {state['angle']:.3f} rad off")
            if state["reached"] and state["angle"] <= angle:
                state["done"] = True
                continue
            base = state["beta"] * state["direction"]
            state["direction"] = turned
            state["guess"] = min(reach, max(NARROW, (margins[0] - gradient @ base) / length))
            state["turned"] = True
    for state in states:
        if state["turned"]:
            state["beta"], state["reached"], state["least"] = line_search(state, search, reach)
    unreached = [state for state in states if not state["reached"]]
    if unreached:
        state = unreached[0]
        raise CutmarginError(f"{state['part'].name} never reaches its limit of {state['part'].limit:g} within "
                             f"{reach:g} sigma of the nominal cell in {state['rounds']} rounds and {search.count} "
                             f"simulations of the search, where its least margin is {state['least']:.4g}; "
                             "no failure probability is reported")
    return [FailurePoint(state["part"], state["beta"] * state["direction"], state["angle"], state["rounds"],
                         search.count, state["history"]) for state in states], search.count


def line_search(state, search, reach):
    """Distance along the state's direction where its part reaches the limit,
    whether it was reached, and the least margin seen.

    The bracket widens outward until a point fails, up to reach sigma, and
    inward until one passes. Where no point within reach fails, the distance
    is that of the least margin.
    """
    part, direction, guess = state["part"], state["direction"], state["guess"]
    betas, margins = [], []
    factors = LINE_FACTORS
    while True:
        trial = [min(reach, guess * factor) for factor in factors]
        trial = [beta for beta in dict.fromkeys(trial) if beta not in betas]
        if trial:
            found = search.run(np.array([beta * direction for beta in trial]))
            betas += trial
            margins += [margin_of(part, figures) for figures in found]
        crossing = limit_crossing(betas, margins)
        if crossing is not None:
            return crossing, True, 0.0
        if all(margin is not None and margin >= 0.0 for margin in margins):
            if max(betas) >= reach:
                least = min(zip(margins, betas))
                return least[1], False, least[0]
            guess = max(betas) * WIDEN
            factors = (1.0, WIDEN)
        else:
            guess = min(betas) * NARROW
            factors = (1.0,)
            if guess < 1e-3:
                raise CutmarginError(f"{part.name} fails at every point searched, down to "
                                     f"{min(betas):.3g} sigma from the nominal cell")


# ----------------------------------------------------------------------------
#  Mixture
# ----------------------------------------------------------------------------

def component_counts(count, components, nominal_share=NOMINAL_SHARE):
    """Samples of the nominal component and of each failure point's, fixed in proportion."""
    if count < 2:
        raise CutmarginError(f"a sample count of {count}; importance sampling needs at least 2")
    nominal = int(round(nominal_share * count))
    rest = count - nominal
    counts = [rest // components + (1 if index < rest % components else 0) for index in range(components)]
    return [nominal, *counts]


def mixture_draw(centres, count, rng, nominal_share=NOMINAL_SHARE):
    """Points drawn from the mixture, each with its component (0 the nominal) and its weight.

    Each component is a unit normal around its centre, the nominal one
    around the origin. The weight is the true density over the mixture's.
    """
    centres = np.atleast_2d(np.asarray(centres, dtype=float))
    if not np.all(np.isfinite(centres)):
        raise CutmarginError("a failure point is not finite")
    if not 0.0 <= nominal_share < 1.0:
        raise CutmarginError(f"the nominal share must lie in [0, 1), not {nominal_share}")
    devices = centres.shape[1]
    counts = component_counts(count, len(centres), nominal_share)
    origins = np.vstack([np.zeros(devices), centres])
    components = np.repeat(np.arange(len(origins)), counts)
    points = origins[components] + rng.standard_normal((count, devices))
    return points, components, mixture_weights(points, centres, nominal_share)


def mixture_weights(points, centres, nominal_share=NOMINAL_SHARE):
    """True density over the mixture density at each point.

    The ratio of a unit normal around c to one around the origin is
    exp(z.c - |c|^2 / 2); it is summed in logarithms, because at 6 sigma
    that exponent passes the range of a float.
    """
    points = np.atleast_2d(np.asarray(points, dtype=float))
    centres = np.atleast_2d(np.asarray(centres, dtype=float))
    shares = np.full(len(centres), (1.0 - nominal_share) / len(centres))
    exponents = points @ centres.T - 0.5 * np.sum(centres * centres, axis=1)
    terms = np.log(shares) + exponents
    if nominal_share > 0.0:
        terms = np.column_stack([np.full(len(points), math.log(nominal_share)), terms])
    top = terms.max(axis=1, keepdims=True)
    return np.exp(-(top[:, 0] + np.log(np.exp(terms - top).sum(axis=1))))


# ----------------------------------------------------------------------------
#  Estimates
# ----------------------------------------------------------------------------

def weighted_estimate(failing, weights, confidence=CONFIDENCE):
    """Failure probability of weighted samples and its normal interval.

    failing holds a flag a sample, or the count of parts that fail in it for
    the sum of the parts' probabilities. A run in which no sample fails ends
    with an error, never with a probability of zero.
    """
    failing = np.asarray(failing)
    if failing.dtype != bool and not np.issubdtype(failing.dtype, np.integer):
        raise CutmarginError("failure flags are true or false, or counts of failing parts")
    weights = np.asarray(weights, dtype=float)
    if failing.shape != weights.shape or failing.size < 2:
        raise CutmarginError(f"{failing.size} failure flags for {weights.size} weights, at least 2 of each needed")
    if not np.all(np.isfinite(weights)) or np.any(weights < 0.0):
        raise CutmarginError("a weight is negative or not finite")
    if not failing.any():
        raise CutmarginError(f"no sample of {failing.size} fails, so the run bounds no failure probability; "
                             "the failure points miss the failure region")
    terms = failing * weights
    probability = float(terms.mean())
    spread = float(norm.isf(0.5 * (1.0 - confidence))) * float(terms.std(ddof=1)) / math.sqrt(terms.size)
    return Estimate(probability, max(0.0, probability - spread), probability + spread,
                    int(np.count_nonzero(failing)), int(failing.size))


def counted_estimate(failing, confidence=CONFIDENCE):
    """Failure probability of plain Monte Carlo and its exact binomial interval."""
    failing = np.asarray(failing, dtype=bool)
    if failing.size < 2:
        raise CutmarginError(f"{failing.size} samples, plain Monte Carlo needs at least 2")
    count, hits = int(failing.size), int(failing.sum())
    interval = binomtest(hits, count).proportion_ci(confidence_level=confidence, method="exact")
    return Estimate(hits / count, float(interval.low), float(interval.high), hits, count)


def failure_flags(parts, results):
    """Failure of each part and of the cell, which fails where any part does."""
    flags = {part.name: np.array([part.fails(figures) for figures in results], dtype=bool) for part in parts}
    flags["cell"] = np.logical_or.reduce([flags[part.name] for part in parts])
    return flags
