"""Every planted fault still applies to the sources it patches, and names itself a test bug."""
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [entry for entry in tomllib.loads((ROOT / "signoff" / "scia.toml").read_text())
          .get("fault", []) if "patch" in entry]


def test_every_patch_is_configured():
    configured = {entry["patch"] for entry in FAULTS}
    on_disk = {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}
    assert on_disk == configured


@pytest.mark.parametrize("entry", FAULTS, ids=lambda entry: entry["name"])
def test_patch_applies_and_says_what_it_is(entry):
    path = ROOT / entry["patch"]
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "offset" not in run.stdout and "fuzz" not in run.stdout, run.stdout
