#!/usr/bin/env python3
"""Icarus reset test of pll_ctrl: prints x_outputs, the output bits left unknown by reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TEST = ROOT / "tests" / "logic" / "reset_test.sv"
COUNT = re.compile(r"^x_outputs = (\d+)$", re.MULTILINE)


class ResetTestError(Exception):
    pass


def sources(rtl):
    top = rtl / "pll_ctrl.sv"
    if not top.is_file():
        raise ResetTestError(f"{top} is missing")
    if not TEST.is_file():
        raise ResetTestError(f"{TEST} is missing")
    return sorted(rtl.glob("*.sv")) + [TEST]


def parse(output):
    counts = COUNT.findall(output)
    if len(counts) != 1:
        raise ResetTestError(f"expected one x_outputs line from vvp, found {len(counts)}")
    return int(counts[0])


def run(folder, rtl=RTL):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image)] + [str(p) for p in sources(rtl)],
        capture_output=True, text=True)
    if compile_.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{compile_.stdout}{compile_.stderr}")
    simulate = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(simulate.stdout + simulate.stderr)
    if simulate.returncode != 0:
        raise ResetTestError(f"vvp failed:\n{simulate.stdout}{simulate.stderr}")
    for line in simulate.stdout.splitlines():
        if line.startswith("unknown:"):
            print(line)
    return parse(simulate.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="build folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="folder of the RTL sources")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give a build folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        count = run(Path(folder), Path(args.rtl))
    except (ResetTestError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"x_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
