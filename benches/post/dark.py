"""Figures of the dark bench (benches/dark.sp, design reviews R16 and R17).

The deck writes stim.txt: VDD, the step, the run's end; then for each channel its starting and
final photocurrent, its fall time, and the time of its +step and of the step's return edge (0 and 0
for a channel that only falls). A channel with a step is a recovery case; the channels with no step
form the quiet cases, one a pair of levels, grouped by their fall time into windows that last until
the next event of a channel outside the window or the run's end. It prints:
  flag_ms        per recovery case, in channel order: from the step to FLAG above VDD/2, counted as
                 the step bench counts it (meas.figures.channel_flag_time: FLAG low the millisecond
                 before the step, risen before the return edge, the channel's own D over the step
                 bench's D_TRIP and its O2 over VDD/2, no other channel's O2; design review R13);
                 otherwise the failing 1000 ms (rows dark_recovery and dark_recovery_aim)
  p_excess_mv    per channel that falls, in channel order: V(P) 1 ms after the fall less its mean over
                 the millisecond before the fall (no row)
  false_flags    the quiet cases with FLAG or any channel's O2 above VDD/2 at any sample from the
                 fall to the end of the window (row dark_quiet); the log names what rose
It stops, rather than print, when the deck settles less than 20 ms before the first event, holds
a step or watches a quiet window less than 20 ms, or lets another channel's event into a window.
Usage: python3 benches/post/dark.py   (reads dark.dat and stim.txt in $SIGNOFF_DIR)
"""

from typing import NamedTuple

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir
from meas.figures import channel_flag_time, false_flag
from steps import D_TRIP, mean_between

SETTLE = 20e-3  # s, the least time at the starting level before any event
HOLD = 20e-3  # s, the least hold of a recovery step (the flag counts only before its return)
WATCH = 20e-3  # s, the least quiet window after a fall
LOW_BEFORE = 1e-3  # s, FLAG must be low this long before a step (as in the step bench)
P_AFTER = 1e-3  # s, P's excess is read this long after the fall
P_REST = 1e-3  # s, P's rest level is its mean over this span before the fall
MISSING = 1.0  # s, the failing flag time (printed 1000 ms)


class Channel(NamedTuple):
    i_from: float  # A, starting photocurrent
    i_to: float  # A, after the fall
    t_fall: float  # s
    t_step: float  # s, the +step, or 0 for none
    t_return: float  # s, the step's return edge, or 0 for none

    @property
    def recovery(self):
        return self.t_step > 0

    def events(self):
        return [self.t_fall] + ([self.t_step, self.t_return] if self.recovery else [])


class Stim(NamedTuple):
    vdd: float
    i_step: float
    t_end: float
    channels: tuple  # of Channel, one per channel of the column


class QuietCase(NamedTuple):
    i_from: float
    i_to: float
    t_fall: float
    t_end: float  # end of its window
    members: tuple  # channels that run it


def read_stim(path):
    """The deck's stim.txt: 'vdd i_step t_end', then 'i_from i_to t_fall t_step t_return' a channel."""
    numbers = read_numbers(path, 3 + 5 * CHANNELS)
    rows = numbers[3:]
    return Stim(*numbers[:3], tuple(Channel(*rows[5 * k:5 * k + 5]) for k in range(CHANNELS)))


def check_timing(stim):
    """Stop unless the deck settles, holds and watches long enough and keeps its windows apart."""
    first = min(min(ch.events()) for ch in stim.channels)
    if first < SETTLE:
        raise SystemExit(f"the first event is at {first * 1e3:g} ms: the deck settles less than "
                         f"{SETTLE * 1e3:g} ms")
    for k, ch in enumerate(stim.channels):
        if ch.recovery:
            if not ch.t_fall < ch.t_step < ch.t_return <= stim.t_end:
                raise SystemExit(f"channel {k}: fall, step and return out of order or past the end")
            if ch.t_return - ch.t_step < HOLD:
                raise SystemExit(f"channel {k}: the step is held {(ch.t_return - ch.t_step) * 1e3:g} ms, "
                                 f"under {HOLD * 1e3:g} ms")
            for j, other in enumerate(stim.channels):
                clash = [e for e in other.events() if j != k and ch.t_fall - LOW_BEFORE <= e <= ch.t_return]
                if clash:
                    raise SystemExit(f"channel {j}'s event at {clash[0] * 1e3:g} ms lies in channel {k}'s "
                                     "recovery window: its flag could not be attributed")
        elif ch.t_step != 0 or ch.t_return != 0:
            raise SystemExit(f"channel {k}: a step time without a step ({ch.t_step:g}, {ch.t_return:g})")


def quiet_cases(stim):
    """The quiet cases: the channels with no step, by fall time and pair of levels."""
    groups = {}
    for k, ch in enumerate(stim.channels):
        if not ch.recovery:
            groups.setdefault(ch.t_fall, {}).setdefault((ch.i_from, ch.i_to), []).append(k)
    cases = []
    for t_fall, pairs in sorted(groups.items()):
        later = [e for ch in stim.channels if ch.recovery or ch.t_fall != t_fall
                 for e in ch.events() if e > t_fall]
        t_end = min(later + [stim.t_end])
        if t_end - t_fall < WATCH:
            raise SystemExit(f"the quiet window from {t_fall * 1e3:g} ms lasts "
                             f"{(t_end - t_fall) * 1e3:g} ms, under {WATCH * 1e3:g} ms")
        inside = [e for ch in stim.channels if ch.recovery for e in ch.events() if t_fall <= e <= t_end]
        if inside:
            raise SystemExit(f"a recovery event at {inside[0] * 1e3:g} ms lies in the quiet window from "
                             f"{t_fall * 1e3:g} ms")
        for (i_from, i_to), members in sorted(pairs.items(), reverse=True):
            cases.append(QuietCase(i_from, i_to, t_fall, t_end, tuple(members)))
    return cases


def p_excess(t, p, t_fall):
    """V(P) P_AFTER after the fall less its mean over P_REST before the fall (V)."""
    rest = mean_between(t, p, t_fall - P_REST, t_fall)
    return float(np.interp(t_fall + P_AFTER, t, p)) - rest


def levels(i_from, i_to):
    return f"{_amps(i_from)} to {_amps(i_to)}"


def _amps(i):
    return f"{i * 1e9:g} nA" if i >= 1e-9 else f"{i * 1e12:g} pA"


def figures(w, stim):
    """[(name, value)] and the log lines of one run: w the waveforms, stim the deck's stim.txt."""
    check_timing(stim)
    t = w["time"]
    if t[0] > 0 or t[-1] < stim.t_end * (1 - 1e-6):
        raise SystemExit(f"the data cover {t[0] * 1e3:g} to {t[-1] * 1e3:g} ms, not the run to "
                         f"{stim.t_end * 1e3:g} ms")
    vdd = stim.vdd
    flag = w["flag"]
    d_all = [w[f"{channel_path(k)}.xc.d"] for k in range(CHANNELS)]
    o2_all = [w[f"{channel_path(k)}.xc.o2"] for k in range(CHANNELS)]
    out, log = [], []
    for k, ch in enumerate(stim.channels):
        if not ch.recovery:
            continue
        got = channel_flag_time(t, flag, d_all, o2_all, k, ch.t_step, ch.t_return, vdd, D_TRIP,
                                low_before=LOW_BEFORE, missing=MISSING)
        pulled = ", ".join(str(j) for j in got.pulled_by) or "none"
        verdict = "flag counted" if got.ok else f"flag not counted: {got.reason}"
        log.append(f"channel {k}, {levels(ch.i_from, ch.i_to)} then +{stim.i_step * 1e12:g} pA "
                   f"{(ch.t_step - ch.t_fall) * 1e3:g} ms later: LINE pulled by channel(s) {pulled}; "
                   f"{verdict}")
        out.append(("flag_ms", got.value * 1e3))
    for k, ch in enumerate(stim.channels):
        excess = p_excess(t, w[f"{channel_path(k)}.p"], ch.t_fall)
        log.append(f"channel {k}, {levels(ch.i_from, ch.i_to)}: P {excess * 1e3:.1f} mV over its rest "
                   f"{P_AFTER * 1e3:g} ms after the fall")
        out.append(("p_excess_mv", excess * 1e3))
    count = 0
    for case in quiet_cases(stim):
        rose = ["FLAG"] if false_flag(t, flag, vdd, case.t_fall, case.t_end) else []
        rose += [f"channel {j}'s O2" + (" (its own)" if j in case.members else "")
                 for j in range(CHANNELS) if false_flag(t, o2_all[j], vdd, case.t_fall, case.t_end)]
        count += bool(rose)
        seen = ", ".join(rose) if rose else "nothing rose"
        members = ", ".join(str(j) for j in case.members)
        log.append(f"quiet case {levels(case.i_from, case.i_to)} in channel(s) {members}, "
                   f"{case.t_fall * 1e3:g} to {case.t_end * 1e3:g} ms: {seen}")
    out.append(("false_flags", count))
    return out, log


def main():
    folder = run_dir()
    stim = read_stim(folder / "stim.txt")
    out, log = figures(read_wrdata(folder / "dark.dat"), stim)
    for line in log:
        print(f"# {line}")
    for name, value in out:
        emit(name, value)


if __name__ == "__main__":
    main()
