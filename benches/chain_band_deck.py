"""Write the band-sweep circuit from the chain deck: the logic and its bridges
taken out and the searched code held through the same standard cells.

ngspice's Icarus co-simulation can't be run a second time in one session, so
the chain deck loads this copy as a second circuit for its band sweep.
"""

import re
import sys


def band_deck(text, bits):
    lines = []
    in_control = False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if low.startswith("a") or re.match(r"\.model\s+\S+\s+(adc_bridge|dac_bridge|d_cosim)", low):
            continue
        if re.match(r"rsel\d\s", low):
            continue
        match = re.match(r"(vhold(\d))\s+(\S+)\s+(\S+)\s", line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)} {match.group(3)} {match.group(4)} {{vdd*{bits[int(match.group(2))]}}}"
        line = re.sub(r"^(rhold\d\s+\S+\s+\S+\s+)\S+", r"\g<1>1", line, flags=re.IGNORECASE)
        lines.append(line)
    if in_control:
        raise SystemExit("deck's .control block is not closed")
    return "\n".join(lines) + "\n"


def main():
    source, target, *bits = sys.argv[1:]
    bits = [int(round(float(bit))) for bit in bits]
    if len(bits) != 4 or any(bit not in (0, 1) for bit in bits):
        raise SystemExit(f"need four code bits, got {bits}")
    with open(source) as handle:
        text = handle.read()
    with open(target, "w") as handle:
        handle.write(band_deck(text, bits))


if __name__ == "__main__":
    main()
