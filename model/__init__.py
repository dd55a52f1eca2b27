# =============================================================================
# __init__.py  Behavioural model of the doubler and its fit
# =============================================================================

import subprocess
from pathlib import Path

SOURCE = Path(__file__).resolve().with_name("nonda.va")


class BuildError(Exception):
    """OpenVAF did not compile the model."""


def compile_model(target: Path) -> Path:
    """Compile model/nonda.va into target; its log goes beside it."""
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    target.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise BuildError(f"openvaf failed on {SOURCE.name}, see {target.with_suffix('.log')}")
    return target
