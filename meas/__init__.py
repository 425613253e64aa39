"""LECTO measurement library: read ngspice data, compute figures, lint cells.

wave     -- read_wrdata: the files benches write with ngspice's wrdata
figures  -- the figures of merit (flag time, T_R, O_R, phase margin, ...)
lint     -- lint_netlist: junction areas and no m= in cells/*.spice

Times are in seconds throughout; benches convert for printing.
"""

from .figures import (
    FlagTime,
    FlagWidth,
    PhaseMargin,
    RiseTime,
    Undershoots,
    false_flag,
    flag_time,
    flag_width,
    format_figure,
    o_r,
    phase_margin,
    rest_offset,
    rise_time,
    slope_factor,
    thermal_voltage,
    undershoots,
)
from .lint import lint_file, lint_netlist
from .wave import WaveFileError, read_raw, read_wrdata

__all__ = [
    "FlagTime", "FlagWidth", "PhaseMargin", "RiseTime", "Undershoots",
    "false_flag", "flag_time", "flag_width", "format_figure", "o_r",
    "phase_margin", "rest_offset", "rise_time", "slope_factor",
    "thermal_voltage", "undershoots",
    "lint_file", "lint_netlist",
    "WaveFileError", "read_raw", "read_wrdata",
]
