import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.blocks import strobe
from model.ngspice import Simulator


def main():
    sim = Simulator(os.environ["SIGNOFF_DIR"])
    tables = strobe.characterise(sim)
    figures = strobe.review(tables)
    skew = tables["clk180_skew_by_coarse_s"]
    figures["clk180_skew_s"] = tables["clk180_skew_s"]
    figures["clk180_skew_span_s"] = max(skew) - min(skew)
    figures["duty_min"], figures["duty_max"] = tables["duty_cycle_range"]
    for name, value in figures.items():
        if name.endswith("_s"):
            print(f"{name[:-2]}_ps = {value * 1e12:.2f}")
        else:
            print(f"{name} = {value:.4g}")
    print(f"characterisation_cpu_s = {sim.pool.cpu_s():.1f}")


if __name__ == "__main__":
    main()
