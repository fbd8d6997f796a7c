# ============================================================================
# conftest.py   model build and figures shared by the model tests
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.txt"


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model_run.build(folder, 5e6)
    return folder


@pytest.fixture
def ideal():
    return model_run.read_figures(IDEAL)
