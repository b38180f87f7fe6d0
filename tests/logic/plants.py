"""Synthetic plants for the logic bench: Gaussian eyes that follow the plant interface."""

import json
import math
from pathlib import Path

COMPARATORS = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")
DAC_STEP_MV = 5.5
PI_STEP_PS = 31.25 / 15


def normal_cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def dac_mv(code):
    return (2 * code - 15) * DAC_STEP_MV


def phase_ps(code, late):
    return code * PI_STEP_PS if late else (code - 15) * PI_STEP_PS


class SyntheticPlant:
    """Slice seen by the logic, with trimmable comparator offsets and, per CTLE
    code, a Gaussian eye with main cursor, h1, residual ISI and noise."""

    KEYS = ("name", "offsets_mv", "trim_signs", "trim_lsb_mv", "cal_noise_mv",
            "main_mv", "h1_mv", "isi_mv", "half_width_ps", "noise_mv", "residual_mv", "bit_error")

    def __init__(self, **fields):
        fields.setdefault("residual_mv", 0.0)
        fields.setdefault("bit_error", None)
        missing = [key for key in self.KEYS if key not in fields]
        extra = [key for key in fields if key not in self.KEYS]
        if missing or extra:
            raise ValueError(f"plant fields missing {missing} or unknown {extra}")
        for key in self.KEYS:
            setattr(self, key, fields[key])
        for key in ("main_mv", "h1_mv", "isi_mv", "half_width_ps"):
            if len(getattr(self, key)) != 16:
                raise ValueError(f"{key} needs one value for each of the 16 CTLE codes")
        if set(self.offsets_mv) != set(COMPARATORS) or set(self.trim_signs) != set(COMPARATORS):
            raise ValueError("offsets_mv and trim_signs need every comparator")
        if self.bit_error is not None and not 0.0 <= self.bit_error <= 0.5:
            raise ValueError(f"bit_error {self.bit_error} is outside 0 to 0.5")

    @classmethod
    def from_json(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def to_json(self, path):
        Path(path).write_text(json.dumps({key: getattr(self, key) for key in self.KEYS}, indent=1))

    def trimmed_offset_mv(self, comparator, trim):
        return self.offsets_mv[comparator] + self.trim_signs[comparator] * (trim - 16) * self.trim_lsb_mv

    def ones_probability(self, comparator, trim):
        # data left at the comparators by a far end that keeps sending, plus or minus residual_mv
        offset = self.trimmed_offset_mv(comparator, trim)
        return 0.5 * sum(normal_cdf((offset + level) / self.cal_noise_mv)
                         for level in (self.residual_mv, -self.residual_mv))

    def sigma_mv(self, ctle):
        return math.hypot(self.noise_mv, self.isi_mv[ctle])

    def opening_mv(self, ctle, tau_ps):
        shape = 1.0 - (tau_ps / self.half_width_ps[ctle]) ** 2
        return self.main_mv[ctle] * max(0.0, shape)

    def mask_error_probability(self, ctle, h1, vh, vl, code, late, previous):
        low, high = sorted((dac_mv(vl), dac_mv(vh)))
        centre = self.h1_mv[ctle] if previous else -self.h1_mv[ctle]
        amplitude = self.opening_mv(ctle, phase_ps(code, late))
        sigma = self.sigma_mv(ctle)
        inside = 0.0
        for level in (centre + amplitude, centre - amplitude):
            inside += normal_cdf((high - level) / sigma) - normal_cdf((low - level) / sigma)
        return 0.5 * inside

    def bit_error_probability(self, ctle, h1):
        # a fixed rate, when given, stands in for the eye's own
        if self.bit_error is not None:
            return float(self.bit_error)
        sigma = self.sigma_mv(ctle)
        errors = 0.0
        for previous in (0, 1):
            sign = 1 if previous else -1
            threshold = sign * dac_mv(h1)
            centre = sign * self.h1_mv[ctle]
            errors += normal_cdf((threshold - centre - self.main_mv[ctle]) / sigma)
            errors += 1.0 - normal_cdf((threshold - centre + self.main_mv[ctle]) / sigma)
        return errors / 4.0


def ideal_trim(plant, comparator):
    """Trim code that brings the comparator closest to zero offset, or None."""
    best = min(range(32), key=lambda code: abs(plant.trimmed_offset_mv(comparator, code)))
    if abs(plant.trimmed_offset_mv(comparator, best)) > plant.trim_lsb_mv:
        return None
    return best


def h1_code(plant, ctle):
    return min(range(16), key=lambda code: abs(dac_mv(code) - plant.h1_mv[ctle]))


def clean(probability):
    return probability <= 1e-3


def mix(conditioned, wrong):
    """Mask error rates filed under the decided previous bit, from the rates conditioned on
    the bit sent (previous 0, previous 1) and the probability that the decision is wrong."""
    low, high = conditioned
    if not 0.0 <= wrong <= 1.0 or not 0.0 <= low <= 1.0 or not 0.0 <= high <= 1.0:
        raise ValueError(f"probabilities {conditioned} and {wrong} are outside 0 to 1")
    return ((1 - wrong) * low + wrong * high, (1 - wrong) * high + wrong * low)


def decided_mask_probability(plant, ctle, h1, vh, vl, code, late, decided):
    """Mask error rate that the logic reads under its decided previous bit."""
    conditioned = tuple(plant.mask_error_probability(ctle, h1, vh, vl, code, late, previous)
                        for previous in (0, 1))
    return mix(conditioned, plant.bit_error_probability(ctle, h1))[decided]


def reference_area(plant, ctle):
    """Mask area of one CTLE code by the sequencer's rule, from the exact probabilities of the
    eyes as sent."""
    areas = []
    for previous in (0, 1):
        flags = [clean(plant.mask_error_probability(ctle, 8, slot + 1, slot, 15, False, previous))
                 for slot in range(15)]
        best = (0, 0)
        slot = 0
        while slot < 15:
            if not flags[slot]:
                slot += 1
                continue
            end = slot
            while end < 15 and flags[end]:
                end += 1
            # a run that reaches slot 0 or 14 may lie beyond the outer rail
            if slot > 0 and end < 15 and end - slot > best[1]:
                best = (slot, end - slot)
            slot = end
        start, height = best
        if height == 0:
            return 0
        half = (height + 1) // 2
        low = start + (height - half) // 2
        high = low + half
        early = [code for code in range(16)
                 if clean(plant.mask_error_probability(ctle, 8, high, low, code, False, previous))]
        late = [code for code in range(16)
                if clean(plant.mask_error_probability(ctle, 8, high, low, code, True, previous))]
        if not early or not late:
            return 0
        areas.append(height * (15 - min(early) + max(late)))
    return min(areas)


def scaled_model_plant(path, factor):
    """The model's plant from a file with every pulse scaled by factor, noise unchanged."""
    from model.plant import Plant

    if not 0.0 < factor < math.inf:
        raise ValueError(f"pulse scale {factor} must be positive")
    record = json.loads(Path(path).read_text())
    for pulse in record["pulses"]:
        pulse["values"] = [factor * value for value in pulse["values"]]
    record["name"] = f"{record['name']}, pulses times {factor:g}"
    return Plant(**record)


def _curve(function):
    return [round(function(code), 3) for code in range(16)]


def fifteen_db(name="synthetic 15 dB"):
    return SyntheticPlant(
        name=name,
        offsets_mv={"dep": 6.0, "dem": -9.5, "dop": 3.1, "dom": -4.2,
                    "mhe": 11.0, "mle": -7.3, "mhl": 0.8, "mll": 14.6},
        trim_signs={"dep": 1, "dem": 1, "dop": -1, "dom": 1,
                    "mhe": -1, "mle": 1, "mhl": 1, "mll": -1},
        trim_lsb_mv=4.0,
        cal_noise_mv=1.2,
        main_mv=_curve(lambda c: 58.0 + 0.4 * c),
        h1_mv=_curve(lambda c: 42.0 - 2.4 * c),
        isi_mv=_curve(lambda c: 1.5 + 1.3 * abs(c - 9)),
        half_width_ps=_curve(lambda c: 44.0 - 1.6 * abs(c - 9)),
        noise_mv=2.0,
    )


def flat_top(name="synthetic 15 dB, flat top"):
    """The 15 dB plant with codes 5 to 11 all given the eye of code 9, so they share one area."""
    plant = fifteen_db(name)
    for key in ("main_mv", "h1_mv", "isi_mv", "half_width_ps"):
        curve = getattr(plant, key)
        setattr(plant, key, [curve[9] if 5 <= code <= 11 else value for code, value in enumerate(curve)])
    return plant


def offset_beyond_trim(name="synthetic offset beyond trim"):
    plant = fifteen_db(name)
    plant.offsets_mv = dict(plant.offsets_mv, dom=-82.0)
    return plant


def far_end_sending(name="synthetic 15 dB, far end sending"):
    plant = fifteen_db(name)
    plant.residual_mv = 9.0
    return plant


def wrong_decisions(name="synthetic 15 dB, a fifth of the decisions wrong"):
    plant = fifteen_db(name)
    plant.bit_error = 0.2
    return plant


PLANTS = {
    "fifteen_db": fifteen_db,
    "offset_beyond_trim": offset_beyond_trim,
    "flat_top": flat_top,
    "far_end_sending": far_end_sending,
    "wrong_decisions": wrong_decisions,
}


def plateau(areas):
    """First and last code of the sequencer's plateau: the consecutive codes around the first
    best one whose areas lie within a sixteenth of the best (integer areas, as the RTL has them)."""
    if not areas or any(int(area) != area or area < 0 for area in areas):
        raise ValueError(f"areas must be whole and not negative, got {areas!r}")
    best = max(areas)
    limit = best - best // 16
    low = high = areas.index(best)
    while low > 0 and areas[low - 1] >= limit:
        low -= 1
    while high + 1 < len(areas) and areas[high + 1] >= limit:
        high += 1
    return low, high


def model_best_ctle(areas):
    """CTLE code the sequencer settles on: the middle of its plateau, rounded up."""
    low, high = plateau(areas)
    return (low + high + 1) // 2


def model_h1_code(plant, ctle):
    """DAC code nearest the model's h1 at the DFE clock, behind the comparator's pole, as the
    comparators decide it (with their share of the bit before)."""
    from model import eye

    cursors = plant.eye(ctle).cursors(plant.dfe_time(ctle))[0]
    return int(min(range(16), key=lambda code: abs(plant.dac_levels[code] - cursors[eye.PRE + 1])))


def model_ideal_trim(plant, comparator):
    """Trim code that leaves the model's comparator nearest zero offset."""
    return min(range(32), key=lambda code: abs(plant.offsets[comparator] + plant.trim_shift[code]))
