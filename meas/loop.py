"""Loop gain by Tian's probe, from the .loop files that a loop bench writes.

Each case of a bench writes CASE.loop into $SIGNOFF_DIR with
"wrdata CASE.loop ac1.vv ac1.vi iv ii" (wr_singlescale and wr_vecnames set): v(x) and
i(vprobe) of the voltage injection, then of the current injection, where the probe is
"vprobe x drive dc 0 ac 0" and "iprobe 0 x dc 0 ac 0". Files written without
wr_singlescale repeat the frequency before every vector and are read as well.

With A, B, C, D those four vectors, T = -1 / (1 - 1 / (2 (B C - A D) + A + D)), the
return ratio, positive for negative feedback at low frequency.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

GAIN_FREQUENCY = 1e3

# the output swing ends where the OTA's gain falls this far below its peak
SWING_DROP_DB = 20.0

# benches that also sweep OUT for the swing
SWING_FILES = {"loop_reset": "reset.swing"}


class LoopError(Exception):
    pass


def numbered_words(path):
    """(line number, words) of every line of a bench's file that is not blank."""
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.split():
            yield number, line.split()


def read_loop(path):
    """Frequency and the four complex vectors A, B, C, D of one .loop file."""
    path = Path(path)
    rows = []
    for number, words in numbered_words(path):
        try:
            values = [float(word) for word in words]
        except ValueError:
            if rows or number > 1:
                raise LoopError(f"{path}:{number}: not a row of numbers") from None
            continue
        rows.append(values)
    if not rows:
        raise LoopError(f"{path} holds no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() not in (9, 12):
        raise LoopError(f"{path}: rows of {sorted({len(row) for row in rows})} columns, expected 9 or 12")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds values that are not finite")
    if data.shape[1] == 12:
        if not all(np.array_equal(data[:, 0], data[:, column]) for column in (3, 6, 9)):
            raise LoopError(f"{path}: the frequency columns differ")
        data = data[:, [0, 1, 2, 4, 5, 7, 8, 10, 11]]
    frequency = data[:, 0]
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies are not positive and rising")
    vectors = [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(4)]
    return frequency, vectors


def tian(a, b, c, d):
    return -1 / (1 - 1 / (2 * (b * c - a * d) + a + d))


def crossings(frequency, gain):
    """(frequency, phase margin) at each fall of |T| through 1, interpolated in log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # the phase of a loop with negative feedback starts near 0, not near a multiple of 360
    phase -= 360 * round(phase[0] / 360)
    found = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
            at = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((10 ** log_f, 180 + at))
    return found


def gain_at(frequency, gain, wanted):
    if not frequency[0] <= wanted <= frequency[-1]:
        raise LoopError(f"{wanted:g} Hz lies outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(math.log10(wanted), np.log10(frequency), magnitude))


def measure(path):
    frequency, vectors = read_loop(path)
    gain = tian(*vectors)
    found = crossings(frequency, gain)
    if not found:
        raise LoopError(f"{path}: the loop gain never falls through 0 dB")
    ugf, margin = min(found, key=lambda item: item[1])
    return {"pm_deg": margin, "ugf_hz": ugf, "gain_db": gain_at(frequency, gain, GAIN_FREQUENCY)}


def summarise(folder):
    paths = sorted(Path(folder).glob("*.loop"))
    if not paths:
        raise LoopError(f"no .loop file in {folder}")
    cases = {path.stem: measure(path) for path in paths}
    worst = min(cases, key=lambda name: cases[name]["pm_deg"])
    return cases, {
        "pm_deg": cases[worst]["pm_deg"],
        "ugf_mhz": cases[worst]["ugf_hz"] / 1e6,
        "loop_gain_db": min(case["gain_db"] for case in cases.values()),
    }


def read_swing(path):
    """OUT levels and the gain in dB at each, from the "swing OUT GAIN_DB" rows of a bench."""
    path = Path(path)
    rows = []
    for number, words in numbered_words(path):
        try:
            if words[0] != "swing" or len(words) != 3:
                raise ValueError
            rows.append((float(words[1]), float(words[2])))
        except ValueError:
            raise LoopError(f"{path}:{number}: not a swing row") from None
    if len(rows) < 3:
        raise LoopError(f"{path} holds {len(rows)} swing rows, too few for a swing")
    data = np.array(sorted(rows))
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds values that are not finite")
    return data[:, 0], data[:, 1]


def swing(level, gain_db, drop_db=SWING_DROP_DB):
    """Lowest and highest OUT where the gain stays within drop_db of its peak, interpolated."""
    floor = gain_db.max() - drop_db
    peak = int(np.argmax(gain_db))
    inside = gain_db >= floor
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < len(level) - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == len(level) - 1:
        raise LoopError("the gain does not fall at both ends of the sweep, so the swing is not bounded")

    def edge(outside, inner):
        share = (floor - gain_db[outside]) / (gain_db[inner] - gain_db[outside])
        return float(level[outside] + share * (level[inner] - level[outside]))

    return edge(low - 1, low), edge(high + 1, high), float(gain_db[peak])


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m meas.loop BENCH", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("meas.loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        cases, figures = summarise(folder)
        if argv[0] in SWING_FILES:
            low, high, peak = swing(*read_swing(Path(folder) / SWING_FILES[argv[0]]))
            figures.update(swing_low_v=low, swing_high_v=high, ota_gain_db=peak)
    except LoopError as error:
        print(f"meas.loop {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, case in cases.items():
        print(f"* {argv[0]} {name}: pm {case['pm_deg']:.2f} deg at {case['ugf_hz'] / 1e6:.4g} MHz, {case['gain_db']:.2f} dB at 1 kHz")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
