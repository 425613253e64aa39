"""Lint of the hand-written SPICE cells (cells/*.spice).

Two rules from the design review (finding R7):
  - every MOS device (an instance named X... or M... whose model is a
    sky130_fd_pr__*fet* device) carries ad, as, pd and ps, none of them a
    literal zero: junction areas default to zero, and node A's junction
    capacitance and the 70 C leakage would go missing;
  - no line uses m= or mult=: copies made with m share one mismatch draw,
    so matched units are separate instances.

'*' lines are comments, '+' lines continue the line before them (comment
lines between are skipped), and a '$' or ';' after whitespace starts an
inline comment. Lines inside .control ... .endc are not netlist and are
skipped.
"""

import re
from pathlib import Path

JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps")
MOS_MODEL = re.compile(r"sky130_fd_pr__\w*fet\w*", re.IGNORECASE)
MULTIPLIER = re.compile(r"(?:^|\s)(m|mult)\s*=(?!=)", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s[$;].*$")
SPACED_EQUALS = re.compile(r"\s*=\s*")


def lint_netlist(text):
    """Problems found in one netlist's text, as 'line N: ...' strings."""
    problems = []
    for line_no, line in logical_lines(text):
        if MULTIPLIER.search(line):
            problems.append(f"line {line_no}: m= or mult= is not allowed "
                            f"(matched units are separate instances): {line}")
        problems.extend(f"line {line_no}: {p}" for p in _device_problems(line))
    return problems


def lint_file(path):
    """Problems in one netlist file, each prefixed with the file's name."""
    path = Path(path)
    return [f"{path.name}: {p}" for p in lint_netlist(path.read_text())]


def logical_lines(text):
    """[(first physical line number, joined line)] without comments.

    The first line of a deck is not treated as a title: cells hold a
    subcircuit, and their first line is a '*' comment.
    """
    lines = []
    in_control = False
    for line_no, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word == ".control":
            in_control = True
            continue
        if in_control:
            in_control = word != ".endc"
            continue
        stripped = INLINE_COMMENT.sub("", stripped).strip()
        if stripped.startswith("+"):
            if lines:
                first, joined = lines[-1]
                lines[-1] = (first, f"{joined} {stripped[1:].strip()}".strip())
                continue
            stripped = stripped[1:].strip()
        if stripped:
            lines.append((line_no, stripped))
    return lines


def _device_problems(line):
    """Problems of one logical line if it is a sky130 MOS instance."""
    if line[0].lower() not in "xm":
        return []
    tokens = SPACED_EQUALS.sub("=", line).split()
    name = tokens[0]
    positional = [tok for tok in tokens[1:] if "=" not in tok and tok.lower() != "params:"]
    if not positional or not MOS_MODEL.fullmatch(positional[-1]):
        return []
    params = {}
    for tok in tokens[1:]:
        if "=" in tok:
            key, _, value = tok.partition("=")
            params[key.lower()] = value
    problems = []
    missing = [key for key in JUNCTION_PARAMETERS if key not in params]
    if missing:
        problems.append(f"{name} ({positional[-1]}) lacks {', '.join(missing)}: "
                        "give every MOS device its junction areas and perimeters")
    zero = [key for key in JUNCTION_PARAMETERS if key in params and _is_zero(params[key])]
    if zero:
        problems.append(f"{name} ({positional[-1]}) has {', '.join(zero)} = 0")
    return problems


def _is_zero(value):
    try:
        return float(value) == 0.0
    except ValueError:
        return False  # an expression: cannot judge it here
