"""What the LECTO post scripts share: where a run's data lies, its corner, and printing figures."""

import os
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
    return f"xcol.xk{k // 4}.xch{k % 4}"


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


def emit(name, value):
    """Print one figure as 'name = number'."""
    print(format_figure(name, value))


__all__ = ["CHANNELS", "channel_path", "emit", "read_numbers", "read_wrdata", "run_dir", "temp_c"]
