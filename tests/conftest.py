import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)


@pytest.fixture
def run_post():
    """Run a post script as signoff does, from the project root with SIGNOFF_DIR set."""
    def run(module, folder):
        return subprocess.run([sys.executable, "-m", module], cwd=ROOT,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)},
                              capture_output=True, text=True)
    return run
