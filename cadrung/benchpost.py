"""Post step of the cadrung benches: operating-point check, linearity and carry glitch."""

import argparse
import os
import sys

from cadrung import glitch, linearity

FALLBACK = "Transient op started"


class RunLogError(RuntimeError):
    """A run log that voids the run."""


def check_operating_point(path):
    """Refuse a run whose operating point needed ngspice's transient fallback."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise RunLogError(f"cannot read run log {path}: {error.strerror}") from None
    if not text.strip():
        raise RunLogError(f"run log {path} is empty")
    if FALLBACK in text:
        raise RunLogError(f"{path}: the operating point needed the transient fallback, so latches may be unset")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--transfer", help="transfer file in the run folder, for INL and DNL")
    parser.add_argument("--glitch", help="output record in the run folder, for the carry glitch")
    parser.add_argument("--bits", default="1-9", help="carries that the glitch record must hold, as FIRST-LAST")
    args = parser.parse_args(argv)

    try:
        print(f"benchpost: checking {args.dir}/run.log")
        check_operating_point(os.path.join(args.dir, "run.log"))
    except RunLogError as error:
        print(f"benchpost: {error}", file=sys.stderr)
        return 1
    status = 0
    if args.transfer:
        status = linearity.main([os.path.join(args.dir, args.transfer)]) or status
    if args.glitch:
        status = glitch.main([args.glitch, "--dir", args.dir, "--bits", args.bits]) or status
    return status


if __name__ == "__main__":
    sys.exit(main())
