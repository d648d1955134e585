import shutil
from pathlib import Path

import pytest

from ebrix.cli import main

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def drawn_project(tmp_path_factory) -> Path:
    """A folder with lib/ freshly drawn and the project's tracks.toml beside it."""
    folder = tmp_path_factory.mktemp("drawn")
    assert main(["draw", str(folder / "lib")]) == 0
    shutil.copy(ROOT / "tracks.toml", folder / "tracks.toml")
    return folder


@pytest.fixture
def ours(drawn_project, tmp_path) -> Path:
    shutil.copytree(drawn_project, tmp_path / "project")
    return tmp_path / "project" / "lib"
