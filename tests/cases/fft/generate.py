import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from alkmirrorkit.characterisation import cell, runner  # noqa: E402

CORNER = "tt"
RECORD = Path(__file__).resolve().parent / f"{CORNER}_clean.txt"
RUNS = "build/sizing/runs/fft_record"


def main():
    os.chdir(ROOT)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    run = runner.Run(f"fft_{CORNER}", cell.deck("fft"), runner.corner(CORNER), expect=("iin_min", "iin_max"))
    result, = runner.run_all([run], workers=1, base=RUNS)
    printed = (result.folder / "fft_clean.txt").read_text()
    mark = (f"written by tests/cases/fft/generate.py from benches/fft.sp at {CORNER} on the schematic with the "
            f"clock booster, commit {commit}\n")
    RECORD.write_text(mark + printed)
    print(f"{RECORD.relative_to(ROOT)}: {result.seconds:.0f} s")


if __name__ == "__main__":
    main()
