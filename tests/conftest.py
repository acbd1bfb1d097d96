"""Test set-up"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))


COMPILED = {}


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    """A folder with the model, compiled at its first use and shared by every later test."""
    if "path" not in COMPILED:
        spec = importlib.util.spec_from_file_location("model_runner", ROOT / "model" / "runner.py")
        runner = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(runner)
        path = tmp_path_factory.mktemp("model")
        print("compiling the model once for the tests")
        runner.compile_model(path)
        COMPILED["path"] = path
    return COMPILED["path"]
