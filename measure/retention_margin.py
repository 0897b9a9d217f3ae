import sys

from .margins import butterfly_file
from .waves import post, run_folder


def main():
    return post("retention_margin", lambda: {"hold_margin_mv": butterfly_file(run_folder() / "butterfly.dat") * 1000})


if __name__ == "__main__":
    sys.exit(main())
