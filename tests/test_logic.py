import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_search_finds_every_reference_code(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/quadosc_cal.sv"),
                    str(ROOT / "tb/quadosc_cal_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert found, run.stdout
    assert int(found.group(1)) == 0, run.stdout
