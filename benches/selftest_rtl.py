"""LECTO self-test sequencer: its RTL bench (command bench selftest_rtl, row selftest_rtl).

Compiles rtl/lecto_selftest.sv with its bench rtl/tb/lecto_selftest_tb.sv in Icarus (iverilog
-g2012) for several window lengths and runs each to its end:
  default   the sequencer's own default parameters against the specification's schedule
            (20 ms settle, 25 ms windows, 10 ms at code 0, at 100 kHz: 82,000 cycles a test)
  short     SETTLE 10, WINDOW 12, REST 4
  minimal   SETTLE 3, WINDOW 5, REST 3 (the least the sequencer accepts)
  long_rest SETTLE 5, WINDOW 40, REST 30
then checks that a parameter set the sequencer must refuse (REST 2) stops elaboration, and lints
the sequencer with `verilator --lint-only -Wall`, each warning or error one failure.

It prints `failures = N`: the bench's wrong pass-map bits and wrong timings summed over the runs,
plus the lint's messages, plus one for every step that could not run or be read (a missing tool, a
compile error, a crash, a missing or repeated `failures` line). Such a step also makes it exit 1.
Its work files go to $SIGNOFF_DIR (under signoff) or build/rtl.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lecto_selftest.sv"
TB = ROOT / "rtl" / "tb" / "lecto_selftest_tb.sv"
TB_TOP = "lecto_selftest_tb"

# name: bench parameters (None: the sequencer keeps its own defaults)
CONFIGS = {
    "default": {"DUT_DEFAULTS": 1},
    "short": {"SETTLE": 10, "WINDOW": 12, "REST": 4},
    "minimal": {"SETTLE": 3, "WINDOW": 5, "REST": 3},
    "long_rest": {"SETTLE": 5, "WINDOW": 40, "REST": 30},
}
REFUSED = {"SETTLE": 3, "WINDOW": 5, "REST": 2}
REFUSED_MESSAGE = "need 3 <= REST_CYCLES"

FAILURES_LINE = re.compile(r"^failures = (\d+)\s*$", re.MULTILINE)
FAIL_LINE = re.compile(r"^FAIL ", re.MULTILINE)
LINT_MESSAGE = re.compile(r"^%(Warning|Error)(-[A-Z0-9_]+)?:", re.MULTILINE)
LINT_SUMMARY = re.compile(r"^%Error: Exiting due to", re.MULTILINE)


class BenchOutputError(ValueError):
    """The bench's output cannot be read as a result."""


def tb_failures(text):
    """The failure count that one run of the bench printed.

    The output must hold exactly one `failures = N` line, after every FAIL line, and at least as
    many failures as FAIL lines printed (the bench stops printing after a few dozen, but counts
    on). Anything else raises BenchOutputError: a run that did not finish is never a zero.
    """
    found = FAILURES_LINE.findall(text)
    if not found:
        raise BenchOutputError("no 'failures = N' line: the run did not finish")
    if len(found) > 1:
        raise BenchOutputError(f"{len(found)} 'failures = N' lines where one is expected")
    count = int(found[0])
    fail_lines = FAIL_LINE.findall(text)
    last_fail = max((m.start() for m in FAIL_LINE.finditer(text)), default=-1)
    if last_fail > FAILURES_LINE.search(text).start():
        raise BenchOutputError("a FAIL line after the 'failures' line")
    if count < len(fail_lines) - 1:  # the last FAIL line may be the 'not printed' notice
        raise BenchOutputError(f"failures = {count} but {len(fail_lines)} FAIL lines")
    return count


def lint_failures(text, returncode):
    """Failures of one `verilator --lint-only -Wall` run: each %Warning or %Error message is one
    (not Verilator's closing 'Exiting due to' line); a non-zero exit with no message counts one."""
    messages = [m for m in LINT_MESSAGE.finditer(text)]
    summary = len(LINT_SUMMARY.findall(text))
    count = len(messages) - summary
    if returncode != 0 and count == 0:
        count = 1
    return count


def _run(cmd, log, cwd=ROOT):
    """Runs CMD, writes its output to LOG, returns (returncode, text)."""
    proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, check=False)
    log.write_text(" ".join(str(c) for c in cmd) + "\n" + proc.stdout)
    return proc.returncode, proc.stdout


def _params(params):
    args = []
    for key, value in params.items():
        args += ["-P", f"{TB_TOP}.{key}={value}"]
    return args


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    work.mkdir(parents=True, exist_ok=True)
    failures = 0
    broken = []
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            broken.append(f"{tool} is not on PATH")
    for path in (RTL, TB):
        if not path.is_file():
            broken.append(f"{path.relative_to(ROOT)} is missing")

    if not broken:
        for tool, flag in (("iverilog", "-V"), ("verilator", "--version")):
            proc = subprocess.run([tool, flag], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, check=False)
            first = proc.stdout.splitlines()[0] if proc.stdout else "no version printed"
            print(f"tool: {shutil.which(tool)}: {first}")
        for name, params in CONFIGS.items():
            vvp_file = work / f"tb_{name}.vvp"
            rc, text = _run(["iverilog", "-g2012", "-o", vvp_file, *_params(params), RTL, TB],
                            work / f"compile_{name}.log")
            if rc != 0 or not vvp_file.is_file():
                broken.append(f"{name}: iverilog failed (exit {rc}): {text.strip()[:400]}")
                continue
            rc, text = _run(["vvp", "-n", vvp_file], work / f"run_{name}.log")
            if rc != 0:
                broken.append(f"{name}: vvp exited {rc}")
                continue
            try:
                count = tb_failures(text)
            except BenchOutputError as err:
                broken.append(f"{name}: {err}")
                continue
            for line in FAIL_LINE.finditer(text):
                end = text.find("\n", line.start())
                print(f"{name}: {text[line.start():end if end >= 0 else None]}")
            tests = len(re.findall(r"^test ", text, re.MULTILINE))
            print(f"{name}: {tests} tests, {count} failures")
            if tests < 20:
                broken.append(f"{name}: {tests} tests ran where 20 are written")
            failures += count

        # A parameter set that breaks the window's order must stop elaboration.
        rc, text = _run(["iverilog", "-g2012", "-o", work / "tb_refused.vvp", *_params(REFUSED),
                         RTL, TB], work / "compile_refused.log")
        if rc == 0 or REFUSED_MESSAGE not in text:
            failures += 1
            print(f"refused: REST_CYCLES 2 was not refused at elaboration (iverilog exit {rc})")
        else:
            print("refused: REST_CYCLES 2 stops elaboration, as it must")

        rc, text = _run(["verilator", "--lint-only", "-Wall", RTL], work / "lint.log")
        count = lint_failures(text, rc)
        for line in LINT_MESSAGE.finditer(text):
            end = text.find("\n", line.start())
            print(f"lint: {text[line.start():end if end >= 0 else None]}")
        print(f"lint: verilator --lint-only -Wall, {count} messages")
        failures += count

    for reason in broken:
        print(f"selftest_rtl: cannot run or read: {reason}")
    failures += len(broken)
    print(f"failures = {failures}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
