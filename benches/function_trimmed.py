#!/usr/bin/env python3
"""Whole filter from power-up at the trim code that its own search picks at 27 C, at the run's corner."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import staging  # noqa: E402
import trim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "function.sp"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # search as the trim bench does it
    calibration, _ = trim.channel_f0(folder, trim.CALIBRATION_CODE, 27)
    code, errors = trim.choose(folder, calibration)
    print(f"trim_code = {code}")
    print(f"predicted_worst_error_pct = {100 * errors[code]:.3f}")
    if code in (trim.CODES[0], trim.CODES[-1]):
        print(f"function_trimmed: the search ended on code {code}, the end of the range, so f0 may lie outside it")

    # the function deck at that code and the corner's own temperature
    lines, control = staging.split_deck(DECK)
    coded = trim.with_code(lines, code)
    path = staging.write_deck(folder, "function", f"whole filter from power-up, trim code {code}", coded, control)
    (folder / "run.log").write_text(staging.simulate(folder, path))
    subprocess.run([sys.executable, str(ROOT / "benches" / "function_post.py")], check=True)


if __name__ == "__main__":
    main()
