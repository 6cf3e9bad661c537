import subprocess
import sys

import pytest

import demo

IDLE_FIRST = ("convert typical input=0.3: idle_power_uw=0.00477, idle_vdd_nw=3.812, idle_vref_nw=0.951, "
              "idle_vcm_nw=0.003, idle_vaq_nw=0.001, code=667\n")


def test_code_alone_and_after_the_idle_figures():
    print("the code is found whether or not the idle figures come first")
    assert demo.code("convert typical: code=667\n") == 667
    assert demo.code("progress\n" + IDLE_FIRST + "Not a sign-off.\n") == 667
    assert demo.code("convert slow: code=12, idle_power_uw=0.001\n") == 12
    assert demo.code("convert typical input=-0.5: code=256\n") == 256


def test_no_code_or_a_garbled_one_fails():
    print("a log without one clean code fails")
    for text in ("", "convert typical: idle_power_uw=0.00477\n", "convert typical: code=6x7\n",
                 "convert typical: code=1500\n", IDLE_FIRST + IDLE_FIRST, "convert typical: barcode=667\n"):
        with pytest.raises(ValueError):
            demo.code(text)


def test_command_exits_with_the_check(tmp_path):
    print("the make target's command exits 0 on a code and 1 without")
    script = demo.__file__
    good = tmp_path / "good.log"
    good.write_text(IDLE_FIRST)
    bad = tmp_path / "bad.log"
    bad.write_text("convert typical: idle_power_uw=0.00477\n")
    done = subprocess.run([sys.executable, script, str(good)], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "code=667\n"
    assert subprocess.run([sys.executable, script, str(bad)], capture_output=True).returncode == 1
    assert subprocess.run([sys.executable, script, str(tmp_path / "missing.log")], capture_output=True).returncode == 1
