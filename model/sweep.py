"""The model alone at one corner, supply and load, for the datasheet's curves.

`signoff sim benches/curves.toml model_sweep` runs it at each corner with
`--at iload=...` or `--at vdd=...`, which reach it as SIGNOFF_ILOAD and
SIGNOFF_VDD. It takes its parameters from its own block runs, as the model
bench does, and runs no transistor circuit.
"""

import os
import sys
from pathlib import Path

from .bench import I_LOAD, model_at, setting
from .netlist import spice_number


def main():
    load = os.environ.get("SIGNOFF_ILOAD", "").strip()
    i_load = spice_number(load) if load else I_LOAD
    _, model = model_at(Path(setting("SIGNOFF_DIR")), Path(setting("SIGNOFF_HEADER")),
                        Path(setting("SIGNOFF_NETLIST")), float(setting("SIGNOFF_VDD")), i_load)
    for name in ("vout_model", "ripple_mv_model", "pin_uw_model", "eff_pct_model", "i_clamp_na_model"):
        if name in model:
            print(f"{name} = {model[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        print(f"model sweep: {failure}", file=sys.stderr)
        sys.exit(1)
