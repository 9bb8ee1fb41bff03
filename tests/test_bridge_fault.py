import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "bridge_end_section.patch"
END_SECTION = re.compile(r"(?m)^Rbottom tap0 vss \{([0-9.]+)\*40/3\*rspread\}")


def test_patch_is_a_deliberate_bug():
    assert PATCH.read_text().startswith("Deliberate test bug:")


def test_patch_shortens_only_the_bottom_end_section(tmp_path):
    (tmp_path / "circuits").mkdir()
    shutil.copy(ROOT / "circuits" / "zq_bridge.sp", tmp_path / "circuits")
    done = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(PATCH)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = (ROOT / "circuits" / "zq_bridge.sp").read_text().split("\n")
    after = (tmp_path / "circuits" / "zq_bridge.sp").read_text().split("\n")
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and len(changed) == 1
    assert END_SECTION.match(changed[0][0]).group(1) == "71.5"
    assert END_SECTION.match(changed[0][1]).group(1) == "61.5"
