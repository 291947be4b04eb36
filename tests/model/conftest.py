"""Model test setup"""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

import make_blocks  # noqa: E402
from eyemodel.analysis import analyse  # noqa: E402
from eyemodel.blocks import read_blocks  # noqa: E402


def progress(message):
    print(f"model tests: {message}", file=sys.stderr, flush=True)


@pytest.fixture(scope="session")
def synthetic_dir(tmp_path_factory):
    progress("generating synthetic block results at 100 uA")
    return make_blocks.make(tmp_path_factory.mktemp("blocks_100ua"), oma=100e-6)


@pytest.fixture(scope="session")
def synthetic_400_dir(tmp_path_factory):
    progress("generating synthetic block results at 400 uA, top level compressed to 0.6")
    return make_blocks.make(tmp_path_factory.mktemp("blocks_400ua"), oma=400e-6, compression=0.6)


@pytest.fixture(scope="session")
def synthetic_analysis(synthetic_dir):
    progress("analysing the synthetic block results at 100 uA")
    return analyse(read_blocks(synthetic_dir))


@pytest.fixture(scope="session")
def synthetic_400_analysis(synthetic_400_dir):
    progress("analysing the synthetic block results at 400 uA")
    return analyse(read_blocks(synthetic_400_dir))


@pytest.fixture
def blocks_copy(synthetic_dir, tmp_path):
    """A copy of the synthetic block results that a test may garble."""
    copy = Path(shutil.copytree(synthetic_dir, tmp_path / "blocks"))
    (copy / "frontend.params").unlink(missing_ok=True)
    return copy
