"""Shared setup for the LECTO tests: import path and the case folder."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def cases_dir():
    return CASES


def case_module(name):
    """A generator script tests/cases/NAME.py, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def make_cases():
    """The case generator, tests/cases/make_cases.py, as a module."""
    return case_module("make_cases")
