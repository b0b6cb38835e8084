"""Figures of the chain deck: band table, search in band, start-up and band edges."""

import os
import sys

sys.path.insert(0, os.getcwd())
from kaods import chain, measure, raw  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("chain: SIGNOFF_VDD is not set, so the band and code pins cannot be read")
    vdd = float(os.environ["SIGNOFF_VDD"])

    figures, problems = chain.figures(lambda name: raw.read(os.path.join(folder, f"{name}.raw")), vdd)
    measure.print_figures(figures, digits=9)
    if problems:
        raise SystemExit("chain: " + "\nchain: ".join(problems))


if __name__ == "__main__":
    main()
