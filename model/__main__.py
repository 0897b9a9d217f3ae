import argparse
import sys

from measure.waves import MeasureError

from . import access, margins


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="the read-delay and margin model at signoff's corner")
    parser.add_argument("bench", choices=["access", "terms", "margins"],
                        help="access: the terms and the read deck; terms: the terms alone; margins: the DC margin spread")
    options = parser.parse_args(arguments)
    try:
        if options.bench == "margins":
            figures = margins.run()
        else:
            figures = access.run(terms_only=options.bench == "terms")
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
