"""CODE pin sources of the function and carry benches."""

import argparse
import math
import sys

BITS = 10
EDGE = 2e-9

# Each walk is the code held through the wake-up, (time of the change, new code) in order, and its end
WALKS = {
    # Every thermometer count from 1 to 7 legs, in small steps, with the major carry once each way
    "function": (128, [(9.5e-6, 256), (14e-6, 511), (18.5e-6, 512), (22e-6, 640), (26.5e-6, 768),
                       (31e-6, 1023)], 35.5e-6),
}


def carry_walk(pairs, start=9.5e-6, dwell=2.5e-6, per_octave=0.2e-6):
    """A carry at each of pairs, up and back down, from the wake-up at the first pair's lower code.

    The dwell of 2.5 us lets a level after a major carry settle to 0.05 LSB/us at ss, where the undershoot of
    768 to 767 still moved 0.052 LSB/us 2 us after the change.

    A jump between pairs dwells longer, by per_octave for each doubling of its size, since it settles from
    further away.
    """
    changes = []
    time = start
    previous = pairs[0]
    for index, low in enumerate(pairs):
        codes = [low + 1, low] if index == 0 else [low, low + 1, low]
        for code in codes:
            changes.append((time, code))
            time += dwell + per_octave * math.log2(abs(code - previous))
            previous = code
    return pairs[0], changes, changes[-1][0] + dwell


# Carries to bits 8, 7, 6 and 9, then to bits 5 to 1, each pair within 128 codes of the last
WALKS["carry"] = carry_walk([767, 639, 575, 511])
WALKS["carry_low"] = carry_walk([543, 527, 519, 515, 513])


def sources(wake_code, changes):
    """Text of one PWL source and its 1 kOhm resistor for each CODE pin."""
    lines = []
    for bit in reversed(range(BITS)):
        level = (wake_code >> bit) & 1
        points = [f"0 {'{dvdd}' if level else '0'}"]
        for time, code in changes:
            new = (code >> bit) & 1
            if new == level:
                continue
            old_value, new_value = ("{dvdd}", "0") if level else ("0", "{dvdd}")
            points.append(f"{time * 1e6:.4g}u {old_value} {{{time * 1e6:.4g}u + {EDGE * 1e9:g}n}} {new_value}")
            level = new
        lines.append(f"Vcode{bit} code{bit}_source 0 PWL({' '.join(points)})")
    for bit in reversed(range(BITS)):
        lines.append(f"Rcode{bit} code{bit}_source CODE_{bit} 1k")
    return lines


def write(name, path):
    wake_code, changes, end = WALKS[name]
    walk = ", ".join(str(code) for _, code in changes)
    text = [f"* CODE pins of the {name} bench, written by benches/gen_codes.py",
            f"* Code {wake_code} through the wake-up, then {walk}, with 2 ns edges through 1 kOhm",
            "* PWL sources keep XSPICE out, which would cut trtol to 1."]
    text += sources(wake_code, changes)
    text += ["* Codes at the ends of the walk, and its end, for the deck's guards and run length",
             f".csparam wake_code={wake_code}", f".csparam last_code={changes[-1][1]}",
             f".param walk_end={end * 1e6:.4g}u", ".csparam walk_end={walk_end}"]
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"gen_codes: wrote {len(changes)} code changes of the {name} bench to {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", choices=sorted(WALKS))
    parser.add_argument("path")
    args = parser.parse_args(argv)
    write(args.name, args.path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
