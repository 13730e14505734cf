# ============================================================================
# combiner_post.py    combiner bench figures from its four waveforms
# ============================================================================

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "checks"))

import slots  # noqa: E402

WEIGHTS = ROOT / "sizing" / "taps" / "weights.tsv"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("combiner_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        print("combiner_post: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    try:
        vdd = slots.number(supply, "SIGNOFF_VDD")
        figures = slots.bench_figures(folder, slots.read_weights(WEIGHTS), vdd)
    except slots.SlotError as problem:
        print(f"combiner_post: {problem}", file=sys.stderr)
        return 1

    for width in slots.WIDTHS:
        if f"spur_{width}_pct" not in figures:
            vpp = figures[f"mono_vpp_{width}_mv"]
            print(f"combiner_post: no spur figure at {width} ps, the monocycle's Vpp is {vpp:.4g} mV",
                  file=sys.stderr)
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
