import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from bioisolink.sweep import model_library, write_spiceinit  # noqa: E402


@pytest.fixture
def ngspice():
    """Run a deck text in a folder and return the ngspice output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not model_library().exists():
        pytest.fail(f"model library {model_library()} not found")

    def run(text, folder, name="deck.sp"):
        folder = Path(folder)
        write_spiceinit(folder)
        deck = folder / name
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return result.stdout

    return run
