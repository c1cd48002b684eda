import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/quadosc_cal.sv"),
                    str(ROOT / "tb/quadosc_cal_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    return run.stdout


def figure(text, name):
    found = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert found, f"{name} missing from\n{text}"
    return int(found.group(1))


def test_search_finds_every_reference_code(tmp_path):
    text = run_bench(tmp_path)
    assert figure(text, "failures") == 0, text


def test_strobe_only_in_deciding_cycles(tmp_path):
    text = run_bench(tmp_path)
    assert figure(text, "strobe glitches") == 0, text
    assert figure(text, "strobe misplaced") == 0, text


def test_dump_once_a_trial_before_its_decisions(tmp_path):
    text = run_bench(tmp_path)
    assert figure(text, "dump misplaced") == 0, text


def vector_width(source, name):
    found = re.search(rf"(input|output)\s+logic\s+\[(\d+):0\]\s+{name}\b", source)
    assert found, f"{name} missing"
    return int(found.group(2)) + 1


def test_cosim_vectors_match_the_deck():
    wrapper = (ROOT / "tb/quadosc_cal_cosim.sv").read_text()
    deck = (ROOT / "benches/cal.sp").read_text()
    found = re.search(r"^alogic\s+\[([^\]]*)\]\s+\[([^\]]*)\]", deck, re.MULTILINE)
    assert found, "no d_cosim instance in the cal deck"
    assert len(found.group(1).split()) == vector_width(wrapper, "pins_in")
    assert len(found.group(2).split()) == vector_width(wrapper, "pins_out")
