"""Trim code search from the replica read results."""

from dataclasses import dataclass
from numbers import Real

import numpy as np

CODES = range(8)
READS_PER_CODE = 4
UNTRIMMED = 4


class TrimSearchFailed(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    first_pass: int | None
    failed: bool
    reason: str
    passes: dict[int, list[bool]]

    def require(self):
        if self.failed:
            raise TrimSearchFailed(self.reason)
        return self


def _flag(code, value):
    # Only an exact 0 or 1 is a reading, so NaN, 0.9 or None never count as a pass.
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, Real) and value in (0, 1):
        return bool(value)
    raise ValueError(f"code {code}: RPASS reading {value!r} is not 0, 1 or a bool")


def search(passes, stopped=False):
    """Pick the first code whose four replica reads all pass, plus one code of guard.

    With stopped, the search was ended once a code passed, so the codes after the first pass may
    have no reads; every code up to it must still have all four.
    """
    unknown = sorted(set(passes) - set(CODES))
    if unknown:
        raise ValueError(f"codes {unknown} are outside {CODES.start} to {CODES.stop - 1}")

    reads = {}
    for code in CODES:
        if stopped and any(all(values) for values in reads.values()) and not passes.get(code):
            break
        if code not in passes:
            raise ValueError(f"no replica reads for code {code}")
        values = list(passes[code])
        if len(values) != READS_PER_CODE:
            raise ValueError(f"code {code} has {len(values)} replica reads, "
                             f"expected {READS_PER_CODE}")
        reads[code] = [_flag(code, value) for value in values]

    first_pass = next((code for code in reads if all(reads[code])), None)
    last = CODES[-1]
    if first_pass is None:
        return TrimResult(last, None, True, f"no code from 0 to {last} passed", reads)
    if first_pass == last:
        return TrimResult(last, first_pass, True,
                          f"first pass at code {last}, which leaves no guard code", reads)
    code = first_pass + 1
    return TrimResult(code, first_pass, False, f"first pass at code {first_pass}, using {code}",
                      reads)
