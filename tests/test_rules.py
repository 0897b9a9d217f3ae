import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
DECKS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rule_cases.py")
rule_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_cases)

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    rule_cases.write(folder)
    return folder


def run(*arguments):
    result = subprocess.run([sys.executable, str(RULES), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("name", sorted(rule_cases.CASES))
def test_case(cases, name):
    _, expected = rule_cases.CASES[name]
    code, figures = run(cases / f"{name}.gds", "top")

    for key, value in expected.items():
        if value is None:
            assert key not in figures
        elif key.endswith("_violations"):
            assert figures[key] == value
        else:
            assert figures[key] == pytest.approx(value, abs=0.02 if key.startswith("lu_b") else 0.002)

    violations = sum(value for key, value in figures.items() if key.endswith("_violations"))
    assert violations == sum(value for key, value in expected.items() if key.endswith("_violations"))
    assert code == (1 if violations else 0)


def test_missing_file(tmp_path):
    code, figures = run(tmp_path / "absent.gds", "top")
    assert code == 2 and not figures


def test_garbled_file(cases, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    code, figures = run(garbled, "top")
    assert code == 2 and not figures

    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes((cases / "m1_fail.gds").read_bytes()[:100])
    code, figures = run(truncated, "top")
    assert code == 2 and not figures


def test_missing_top_cell(cases):
    code, figures = run(cases / "m1_fail.gds", "column")
    assert code == 2 and not figures


def test_missing_layer_definition(cases, tmp_path):
    layers = tmp_path / "layers_def.drc"
    text = (DECKS / "layers_def.drc").read_text()
    layers.write_text(text.replace("metal5_drw = get_polygons(67, 0)", ""))
    code, figures = run(cases / "m1_pass.gds", "top", "--layers", layers)
    assert code == 2 and not figures


def test_missing_rule_value(cases, tmp_path):
    values = json.loads((DECKS / "sg13g2_tech_default.json").read_text())
    del values["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "values.json"
    path.write_text(json.dumps(values))
    code, figures = run(cases / "m1_pass.gds", "top", "--values", path)
    assert code == 2 and not figures


def test_kit_missing(cases):
    environment = dict(os.environ, PDK_ROOT="/opt/nokit")
    result = subprocess.run([sys.executable, str(RULES), str(cases / "m1_pass.gds"), "top"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 2 and not result.stdout
