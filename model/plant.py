"""The slice as the logic sees it, built from the statistical eye of one corner."""

import json
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from model import eye

COMPARATORS = ("dep", "dem", "dop", "dom", "mhe", "mle", "mhl", "mll")
CODES = 16
TRIMS = 32
PLANT_JITTER_STEP = 1e-12
PLANT_VALUE_STEP = 0.2e-3
# the plant answers mask and bit error rates near 1e-3, so 4 sigma of random jitter is enough
PLANT_JITTER_SIGMAS = 4.0

FIELDS = ("name", "pulses", "sigma", "bandwidth", "dac_levels", "early_delays", "late_delays",
          "offsets", "trim_shift", "rj_rms", "sj_pp", "share")


class Plant:
    """Statistical slice at one corner.

    pulses holds one cursor pulse record per CTLE code (volts, seconds from the far-end bit
    start), and the DFE samples each code at its pulse peak. sigma is the input-referred noise
    at the comparators per CTLE code, dac_levels the measured threshold of each DAC code,
    early_delays and late_delays each interpolator code's delay from the DFE clock, offsets
    each comparator's untrimmed offset and trim_shift the threshold shift of every trim code.
    share is the fraction of the bit before that every DFE and monitor decision carries, from the
    comparator's memory table of the corner.
    """

    def __init__(self, **fields):
        missing = [key for key in FIELDS if key not in fields]
        unknown = [key for key in fields if key not in FIELDS]
        if missing or unknown:
            raise ValueError(f"plant fields missing {missing} or unknown {unknown}")
        self.name = str(fields["name"])
        self.pulses = [eye.Pulse.from_dict(record) for record in fields["pulses"]]
        self.sigma = self._list(fields, "sigma", CODES)
        self.dac_levels = self._list(fields, "dac_levels", CODES)
        self.early_delays = self._list(fields, "early_delays", CODES)
        self.late_delays = self._list(fields, "late_delays", CODES)
        self.trim_shift = self._list(fields, "trim_shift", TRIMS)
        self.bandwidth = float(fields["bandwidth"])
        self.rj_rms = float(fields["rj_rms"])
        self.sj_pp = float(fields["sj_pp"])
        self.share = eye.check_share(fields["share"])
        self.offsets = {name: float(fields["offsets"][name]) for name in COMPARATORS}
        if len(self.pulses) != CODES:
            raise ValueError(f"pulses needs {CODES} records, one a CTLE code")
        if np.any(self.sigma <= 0) or self.bandwidth <= 0:
            raise ValueError("sigma and bandwidth must be positive")
        self._eyes = {}
        self.jitter = eye.jitter_distribution(self.rj_rms, self.sj_pp, step=PLANT_JITTER_STEP,
                                              sigmas=PLANT_JITTER_SIGMAS)

    @staticmethod
    def _list(fields, key, length):
        values = np.asarray(fields[key], dtype=float)
        if values.shape != (length,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{key} needs {length} finite values")
        return values

    @classmethod
    def from_json(cls, path):
        return cls(**json.loads(Path(path).read_text()))

    def to_json(self, path):
        record = {
            "name": self.name,
            "pulses": [pulse.to_dict() for pulse in self.pulses],
            "sigma": self.sigma.tolist(), "bandwidth": self.bandwidth,
            "dac_levels": self.dac_levels.tolist(),
            "early_delays": self.early_delays.tolist(), "late_delays": self.late_delays.tolist(),
            "offsets": self.offsets, "trim_shift": self.trim_shift.tolist(),
            "rj_rms": self.rj_rms, "sj_pp": self.sj_pp, "share": self.share,
        }
        Path(path).write_text(json.dumps(record))

    # model pieces

    def eye(self, ctle):
        if ctle not in self._eyes:
            self._eyes[ctle] = eye.Eye(self.pulses[ctle], self.sigma[ctle], self.bandwidth,
                                       step=PLANT_VALUE_STEP, share=self.share)
        return self._eyes[ctle]

    def dfe_time(self, ctle):
        return self.pulses[ctle].peak_time()

    def monitor_time(self, ctle, code, late):
        delays = self.late_delays if late else self.early_delays
        return self.dfe_time(ctle) + delays[code]

    @staticmethod
    def _code(value, limit, name):
        if isinstance(value, bool) or int(value) != value or not 0 <= value < limit:
            raise ValueError(f"{name} code {value!r} is outside 0..{limit - 1}")
        return int(value)

    # interface of the logic's harness

    def ones_probability(self, comparator, trim):
        if comparator not in self.offsets:
            raise ValueError(f"unknown comparator {comparator!r}")
        trim = self._code(trim, TRIMS, "trim")
        threshold = self.offsets[comparator] + self.trim_shift[trim]
        return float(ndtr(-threshold / self.sigma.mean()))

    @lru_cache(maxsize=None)
    def bit_error_probability(self, ctle, h1):
        ctle = self._code(ctle, CODES, "CTLE")
        level = self.dac_levels[self._code(h1, CODES, "h1")]
        the_eye = self.eye(ctle)
        return float(eye.jittered(lambda t: the_eye.bit_error(t, level), self.dfe_time(ctle),
                                  self.jitter)[0])

    @lru_cache(maxsize=None)
    def mask_error_probability(self, ctle, h1, vh, vl, code, late, previous):
        ctle = self._code(ctle, CODES, "CTLE")
        high = self.dac_levels[self._code(vh, CODES, "VH")]
        low = self.dac_levels[self._code(vl, CODES, "VL")]
        time = self.monitor_time(ctle, self._code(code, CODES, "interpolator"), bool(late))
        if previous not in (0, 1):
            raise ValueError(f"previous bit must be 0 or 1, got {previous!r}")
        self._code(h1, CODES, "h1")
        # The eye is conditioned on the bit sent before, because h1 acts on the line. The
        # logic files each hit under its own decided bit, and the harness brings in that mix
        # through its bit errors, so it is not applied here.
        the_eye = self.eye(ctle)
        return float(eye.jittered(lambda t: the_eye.mask_error(t, high, low, previous), time,
                                  self.jitter)[0])
