"""Run the self-checking logic testbench in Icarus."""

import os
import re
import shutil
import subprocess

CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


def test_logic_bench(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
         "rtl/cadrung_logic.sv", "rtl/cadrung_logic_tb.sv",
         f"{CELLS}/primitives.v", f"{CELLS}/sky130_fd_sc_hd.v"],
        check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    print(run.stdout)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    assert found, "the bench printed no failure count"
    assert int(found.group(1)) == 0
