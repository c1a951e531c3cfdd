"""Logic testbench and reset test of cadrung_logic in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cadrung_logic.sv"
BENCHES = {
    "failures": ROOT / "rtl" / "cadrung_logic_tb.sv",
    "reset_unknowns": ROOT / "rtl" / "cadrung_logic_reset_tb.sv",
}


class LogicBenchError(RuntimeError):
    pass


def cell_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicBenchError(f"kit cell model {model} is missing")
    return models


def read_count(text, name):
    """Return the count that a bench prints as 'name = N'; exactly one such line must exist."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicBenchError(f"expected one line '{name} = N' in the bench output, found {len(found)}")
    return int(found[0])


def run_bench(name, bench, folder):
    image = folder / f"{bench.stem}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image), str(RTL), str(bench),
         *map(str, cell_models())],
        capture_output=True, text=True)
    (folder / f"{bench.stem}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise LogicBenchError(f"iverilog failed on {bench.name}:\n{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp failed on {bench.name}:\n{run.stderr}")
    return read_count(run.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        for name, bench in BENCHES.items():
            print(f"logic: running {bench.name}", flush=True)
            count = run_bench(name, bench, folder)
            print(f"{name} = {count}", flush=True)
    except (LogicBenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
