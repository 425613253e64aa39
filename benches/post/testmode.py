"""Figures of the test-mode bench (benches/testmode.sp): the self-test sequencer under d_cosim.

  done       1 when DONE rose before the scan and stayed high, with BUSY low, to the end of it
  pass_bit   channels 0 to 7 in turn: the pass map's bit as SCAN_OUT gave it (row testmode_pass)
  pass_map   the eight bits as one number, channel k's bit of weight 2^k (255: every channel passed)

The map is read from the scan, not from the sequencer's insides: with SCAN_EN high from t_scan for
eight clock periods, SCAN_OUT holds pass[k] around t_scan + t_out + k t_bit (half a period from the
clock's rising edges, each output reaching the analog side t_out, d_cosim's output delay, after the
Verilog changed it), and after the eighth shift the map is back in place, so at
t_scan + t_out + 8 t_bit it shows pass[0] again. The deck writes vdd, t_scan, t_bit and t_out to
stim.txt.

Comment lines (#) give, for the record, each channel's windows as the code lines drove them: the
peak of V(D) and whether FLAG rose while the code was applied, and the map those flags make
(pass[k]: no flag at code 0, a flag at codes 1, 2 and 4), which the scanned map should equal.

A check that cannot run fails: a DONE that never rose, a scan that the data does not cover, SCAN_EN
not high through it, BUSY high, SCAN_OUT between levels at a sample or not back at pass[0] after
eight shifts, each print done = 0 (and pass_bit = 0 eight times, pass_map = 0) and exit non-zero.

Usage: python3 benches/post/testmode.py   (reads testmode.dat and stim.txt in $SIGNOFF_DIR)
"""

import sys

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir

SHIFTS = CHANNELS  # SCAN_EN is high for one shift a channel
LEVEL = 0.1  # a sample within 10% of VDD of a rail is a clean 0 or 1
WINDOW = 25e-3  # s, the sequencer's window (its default parameters)
REST = 10e-3  # s at code 0 opening each window
CODES = (0, 1, 2, 4)


class ScanError(Exception):
    """The scan cannot be read: no map."""


def level(value, vdd, what):
    if value > (1 - LEVEL) * vdd:
        return 1
    if value < LEVEL * vdd:
        return 0
    raise ScanError(f"{what} is {value:.3g} V, between the levels (0 and {vdd:g} V)")


def read_scan(w, vdd, t_scan, t_bit, t_out):
    """(DONE's time, the pass map as a list of eight bits, channel 0 first), from SCAN_OUT; or ScanError."""
    t = w["time"]
    t_end = t_scan + t_out + SHIFTS * t_bit
    if t[-1] < t_end + t_bit / 2:
        raise ScanError(f"the data end at {t[-1] * 1e3:.6g} ms, before the scan's end at "
                        f"{(t_end + t_bit / 2) * 1e3:.6g} ms")
    done = w["done"]
    high = np.flatnonzero(done > vdd / 2)
    if high.size == 0:
        raise ScanError("DONE never rose")
    t_done = t[high[0]]
    if t_done >= t_scan:
        raise ScanError(f"DONE rose at {t_done * 1e3:.6g} ms, after the scan began ({t_scan * 1e3:.6g} ms)")
    after = t >= t_done
    if (done[after] < vdd / 2).any():
        raise ScanError(f"DONE fell again at {t[after][done[after] < vdd / 2][0] * 1e3:.6g} ms")
    busy = w["busy"][after]
    if (busy > vdd / 2).any():
        raise ScanError(f"BUSY high at {t[after][busy > vdd / 2][0] * 1e3:.6g} ms, after DONE")
    for k in range(SHIFTS):
        edge = t_scan + (k + 0.5) * t_bit
        if level(float(np.interp(edge, t, w["scan_en"])), vdd, f"SCAN_EN at {edge * 1e3:.6g} ms") != 1:
            raise ScanError(f"SCAN_EN low at {edge * 1e3:.6g} ms, inside the scan")
    scan_out = w["scan_out"]
    bits = []
    for k in range(SHIFTS + 1):
        when = t_scan + t_out + k * t_bit
        bits.append(level(float(np.interp(when, t, scan_out)), vdd, f"SCAN_OUT at {when * 1e3:.6g} ms"))
    if bits[SHIFTS] != bits[0]:
        raise ScanError(f"after {SHIFTS} shifts SCAN_OUT shows {bits[SHIFTS]}, not pass[0] = {bits[0]}: "
                        "the map did not come back in place")
    return t_done, bits[:SHIFTS]


def code_edges(t, v, vdd):
    """Times of the rising and falling crossings of vdd/2."""
    above = v > vdd / 2
    rises = t[1:][above[1:] & ~above[:-1]]
    falls = t[1:][~above[1:] & above[:-1]]
    return rises, falls


def span(t, y, start, stop):
    """The samples of y from start to stop, the interpolated ends included."""
    inside = y[(t > start) & (t < stop)]
    return np.concatenate(([np.interp(start, t, y)], inside, [np.interp(stop, t, y)]))


def window_report(w, vdd):
    """Comment lines: each channel's windows from its code lines, and the map that FLAG makes."""
    t, flag = w["time"], w["flag"]
    lines, flag_bits = [], []
    for k in range(CHANNELS):
        d = w[f"{channel_path(k)}.xc.d"]
        spans = []
        for b in range(3):
            rises, falls = code_edges(t, w[f"c{b}_{k}"], vdd)
            if len(rises) != 1 or len(falls) != 1:
                lines.append(f"# channel {k}: code line C{b} rose {len(rises)} and fell {len(falls)} times, "
                             "not once: no window report")
                spans = None
                break
            spans.append((rises[0], falls[0]))
        if spans is None:
            flag_bits.append(None)
            continue
        # the code-0 window's code part ends where code 1's window begins, REST before C0 rises
        spans.insert(0, (spans[0][0] - WINDOW, spans[0][0] - REST))
        parts, ok = [], True
        for code, (start, stop) in zip(CODES, spans):
            flagged = bool((span(t, flag, start, stop) > vdd / 2).any())
            ok &= flagged == (code != 0)
            peak = float(span(t, d, start, stop).max())
            parts.append(f"code {code}: D peak {peak:.3f} V, {'flag' if flagged else 'no flag'}")
        lines.append(f"# channel {k}: " + "; ".join(parts))
        flag_bits.append(int(ok))
    return lines, flag_bits


def as_number(bits):
    return sum(bit << k for k, bit in enumerate(bits))


def fail(reason):
    emit("done", 0)
    for _ in range(CHANNELS):
        emit("pass_bit", 0)
    emit("pass_map", 0)
    print(f"testmode.py: {reason}", file=sys.stderr)
    raise SystemExit(1)


def main():
    folder = run_dir()
    try:
        vdd, t_scan, t_bit, t_out = read_numbers(folder / "stim.txt", 4)
        w = read_wrdata(folder / "testmode.dat")
        t_done, bits = read_scan(w, vdd, t_scan, t_bit, t_out)
        lines, flag_bits = window_report(w, vdd)
    # read_numbers stops (SystemExit) on a stim file of the wrong length, read_wrdata raises
    # WaveFileError (a ValueError) on a missing or unreadable file, a missing column is a KeyError
    except (SystemExit, OSError, ValueError, KeyError, ScanError) as err:
        fail(f"no pass map: {err}")
    for line in lines:
        print(line)
    if None in flag_bits:
        print("# the flags' map: not read (a code line did not switch once)")
    else:
        agree = "equals" if flag_bits == bits else "DIFFERS FROM"
        print(f"# the flags' map {as_number(flag_bits)} {agree} the scanned map {as_number(bits)}")
    print(f"# DONE at {t_done * 1e3:.4f} ms; pass map, channel 0 first: {' '.join(str(b) for b in bits)}")
    emit("done", 1)
    for bit in bits:
        emit("pass_bit", bit)
    emit("pass_map", as_number(bits))


if __name__ == "__main__":
    main()
