import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.blocks import strobe
from model.ngspice import Simulator


def main():
    sim = Simulator(os.environ["SIGNOFF_DIR"])
    figures = strobe.review(strobe.characterise(sim))
    for name, value in figures.items():
        if name.endswith("_s"):
            print(f"{name[:-2]}_ps = {value * 1e12:.2f}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
