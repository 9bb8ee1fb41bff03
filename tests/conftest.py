import fcntl
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

ZQ_BENCH = ROOT / "tests" / "rtl" / "zq_cal_tb.sv"
ZQ_RTL = ROOT / "rtl" / "zq_cal.sv"


def run_zq_bench(design, folder, arguments=()):
    binary = Path(folder) / "zq_cal_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "zq_cal_tb", "-o", str(binary), str(ZQ_BENCH), str(design)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        return {"compiled": False, "returncode": compiled.returncode, "output": compiled.stdout + compiled.stderr}
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    return {"compiled": True, "returncode": ran.returncode, "output": ran.stdout + ran.stderr}


# CLEAN ZQ RUN
# The clean zq_cal_tb run serves test_rtl_cal.py and test_rtl_top.py. Under xdist the workers share
# the session's temporary folder, and the first worker to take the lock runs the bench for all.
@pytest.fixture(scope="session")
def zq_clean_run(tmp_path_factory, worker_id):
    if worker_id == "master":
        return run_zq_bench(ZQ_RTL, tmp_path_factory.mktemp("zq_clean"))
    shared = tmp_path_factory.getbasetemp().parent
    result = shared / "zq_clean_run.json"
    with open(shared / "zq_clean_run.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not result.exists():
            result.write_text(json.dumps(run_zq_bench(ZQ_RTL, tmp_path_factory.mktemp("zq_clean"))))
        return json.loads(result.read_text())
