import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/selftest.sv", "benches/logic/tisram_model.sv"]

# testbench, its figure, the line that it prints only after its last run
BENCHES = [
    ("selftest_tb", "failures", "runs ended"),
    ("reset_tb", "unknown_outputs", "checks ended"),
]


def read_figure(text, bench, name, end):
    """The count that a testbench printed after its end line; anything else raises."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.startswith(f"{bench}: ") and line.endswith(end)]
    if len(ends) != 1:
        raise ValueError(f"{bench} did not reach its end")

    values = [line for line in lines if line.startswith(f"{name} =")]
    if len(values) != 1:
        raise ValueError(f"{bench} printed {len(values)} lines of {name}")
    match = re.fullmatch(rf"{name} = (\d+)", values[0].strip())
    if not match or lines.index(values[0]) < ends[0]:
        raise ValueError(f"{bench} printed a garbled {name}: {values[0]!r}")
    return int(match.group(1))


def simulate(bench, out):
    image = out / f"{bench}.vvp"
    sources = [ROOT / source for source in SOURCES] + [ROOT / "benches/logic" / f"{bench}.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (out / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout + run.stderr)
        raise RuntimeError(f"vvp exited with {run.returncode} on {bench}")
    return run.stdout


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    figures = []
    for bench, name, end in BENCHES:
        text = simulate(bench, out)
        for line in text.splitlines():
            if line.startswith(("failure:", "model:", f"{bench}:", "run ")):
                print(line)
        figures.append((name, read_figure(text, bench, name, end)))

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, RuntimeError, ValueError, OSError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        sys.exit(1)
