import sys

from .margins import butterfly_file, write_file
from .waves import post, run_folder


def main():
    def compute():
        folder = run_folder()
        return {"rsnm_mv": butterfly_file(folder / "butterfly.dat") * 1000, "write_margin_mv": write_file(folder / "write.dat") * 1000}
    return post("bitcell", compute)


if __name__ == "__main__":
    sys.exit(main())
