import os
import sys
from pathlib import Path

from measure.margins import MeasureError, butterfly_file, write_file


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rsnm = butterfly_file(folder / "butterfly.dat")
        write = write_file(folder / "write.dat")
    except MeasureError as error:
        print(f"bitcell: {error}", file=sys.stderr)
        return 1
    print(f"rsnm_mv = {rsnm * 1000:.2f}")
    print(f"write_margin_mv = {write * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
