"""Loop gain and phase margin from an injection run"""

import math
import os
import sys

import numpy as np


class LoopError(ValueError):
    """A loop-gain record that cannot be read or judged."""


def read_loop(path):
    """Return (frequency, complex loop gain) from an ngspice wrdata record.

    The record has a header line naming frequency, tre and tim, then one row a frequency.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from error

    rows = []
    header = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = fields
            if header != ["frequency", "tre", "tim"]:
                raise LoopError(f"{path}:{number}: unexpected header {line!r}")
            continue
        if len(fields) != 3:
            raise LoopError(f"{path}:{number}: expected three columns, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise LoopError(f"{path}:{number}: not a number in {line!r}") from error

    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: non-finite value")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies must be positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def low_frequency_gain_db(gain):
    """Loop gain magnitude at the first frequency, in dB."""
    return 20 * math.log10(abs(gain[0]))


def phase_margin(frequency, gain):
    """Return (unity-gain frequency, phase margin in degrees), or None without a crossing.

    The loop gain T is taken with the sign convention in which negative feedback gives a
    positive real T at low frequency, so the margin is 180 degrees plus the phase of T at
    the first point where |T| falls through one. A loop whose low-frequency T is not
    positive is refused, because a margin read from it would be meaningless.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if gain[0].real <= 0 or abs(gain[0].imag) > gain[0].real:
        raise LoopError(
            f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}: not negative feedback")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        return None
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        return None

    # interpolate the crossing on log frequency and log magnitude
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    m0, m1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    fraction = m0 / (m0 - m1)
    log_f = math.log10(frequency[k - 1]) + fraction * (
        math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 10 ** log_f, 180.0 + crossing_phase


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    # default to the bench's own record in its run folder
    if not argv and "SIGNOFF_DIR" in os.environ:
        argv = [os.path.join(os.environ["SIGNOFF_DIR"], "loop_ac.txt")]
    if len(argv) != 1:
        print("usage: python3 -m nikread.loopgain [RECORD]", file=sys.stderr)
        return 2

    try:
        frequency, gain = read_loop(argv[0])
        print(f"loop_gain_db = {low_frequency_gain_db(gain):.2f}")
        result = phase_margin(frequency, gain)
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    # Print no margin for a loop that never reaches unity gain, so that its row fails.
    if result is None:
        print("loopgain: loop gain never crosses unity, no phase margin", file=sys.stderr)
        return 0
    unity, margin = result
    print(f"unity_khz = {unity / 1e3:.2f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
