"""What the LECTO post scripts share: where a run's data lies, its corner, and printing figures."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.figures import format_figure  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

# Channel k of the column is core k // 4, channel k % 4: the nets the benches probe.
CHANNELS = 8


def channel_path(k):
    """Instance path of channel k inside the column bench's XCOL."""
    return f"xk{k // 4}.xch{k % 4}"


def run_dir():
    """The run folder: $SIGNOFF_DIR, which signoff sets and `make sim` sets too."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SystemExit("SIGNOFF_DIR is not set: the post script does not know the run folder")
    return Path(path)


def temp_c():
    """The run's temperature in Celsius, from SIGNOFF_TEMP."""
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise SystemExit("SIGNOFF_TEMP is not set: U_T needs the run's temperature")
    return float(value)


def read_numbers(path, count):
    """The numbers a deck wrote with echo into a small text file, checked for their count."""
    fields = Path(path).read_text().split()
    if len(fields) != count:
        raise SystemExit(f"{path}: expected {count} numbers, found {len(fields)}")
    return [float(f) for f in fields]


SIZE_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps")


def device_lines(text, name_pattern):
    """{instance: (model, {size key: value})} of the MOS instance lines whose name matches the pattern."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not re.fullmatch(name_pattern, words[0], flags=re.IGNORECASE):
            continue
        models = [w for w in words[1:] if w.lower().startswith("sky130_fd_pr__")]
        if len(models) != 1:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        found[words[0]] = (models[0].lower(), {k: float(params[k]) for k in SIZE_KEYS if k in params})
    return found


def check_replicas(cell, deck, pairs):
    """Stop unless each bench-side replica has the model, size and junctions of its device in the cell.

    cell and deck are paths under the project's root; pairs maps a device's instance name in the
    cell (e.g. XMCL) to the name pattern of its replicas in the deck (e.g. XCL\\d+, a regular expression). Returns the
    number of replicas found for each device.
    """
    cell_text = (ROOT / cell).read_text()
    deck_text = (ROOT / deck).read_text()
    counts = {}
    for device, pattern in pairs.items():
        original = device_lines(cell_text, device)
        if len(original) != 1:
            raise SystemExit(f"{cell} has {len(original)} instances {device}, expected 1")
        want = next(iter(original.values()))
        copies = device_lines(deck_text, pattern)
        if not copies:
            raise SystemExit(f"{deck} has no replica of {device} (instances {pattern})")
        for name, got in copies.items():
            if got != want:
                raise SystemExit(f"replica {name} in {deck} is {got}, but {device} in {cell} is {want}: "
                                 "the bench no longer measures the cell")
        counts[device] = len(copies)
    return counts


def emit(name, value):
    """Print one figure as 'name = number'."""
    print(format_figure(name, value))


__all__ = ["CHANNELS", "ROOT", "channel_path", "check_replicas", "device_lines", "emit", "read_numbers",
           "read_wrdata", "run_dir", "temp_c"]
