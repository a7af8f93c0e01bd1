"""Production trim of the feedback divider from two readings of the mean rail.

The tester reads the rail at code 8 (27 C, 1.8 V, 0.2 mA), moves by the step that a code makes in
the mean rail at that load to the code nearest the aim, and confirms with one reading at that code.
"""

import dataclasses
import math

from pigrail.divider import CENTER, CENTER_CODE, CODES, STEP

LOAD_MA = 0.2
AIM_RANGE = 0.002
READING_UNCERTAINTY = 0.001
WINDOW = STEP / 2 + READING_UNCERTAINTY
# The divider moves the comparator's level by STEP a code, but the mean rail at 0.2 mA moves by
# less (review finding R25: two codes moved a slow_hot sample by 14.97 mV; 7.3 to 8.1 mV a code over
# the sign-off's sixteen samples). Rounding on STEP put that part 5.02 mV from the aim
READ_STEP = 0.0075


class TrimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    v8: float
    confirm: float
    passed: bool
    reason: str


def choose_code(v8, aim=CENTER):
    """(clipped code, unclipped code) for a reading at the centre code."""
    # floor(x + 0.5) so that a tie always goes to the higher code
    wanted = CENTER_CODE + math.floor((aim - v8) / READ_STEP + 0.5)
    return min(max(wanted, 0), CODES - 1), wanted


def _reading(read, code):
    try:
        value = read(code, LOAD_MA)
    except Exception as error:
        raise TrimError(f"the reading at code {code} failed: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrimError(f"the reading at code {code} gave {value!r}, not a voltage")
    return float(value)


def trim(read, aim=CENTER):
    """Trim one part. read(code, load_ma) returns the mean rail in volts."""
    if not abs(aim - CENTER) <= AIM_RANGE + 1e-12:
        raise ValueError(f"the aim {aim:.4f} V is more than {1e3 * AIM_RANGE:g} mV from {CENTER:.3f} V")

    v8 = _reading(read, CENTER_CODE)
    code, wanted = choose_code(v8, aim)
    confirm = _reading(read, code)

    error = confirm - aim
    passed = abs(error) <= WINDOW
    reason = f"confirmation {1e3 * error:+.1f} mV from the aim at code {code}"
    if code != wanted:
        reason += f", clipped from {wanted}"
    reason += ", within" if passed else ", outside"
    reason += f" +-{1e3 * WINDOW:.1f} mV"
    return Trim(code, v8, confirm, passed, reason)
