import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
# a path from the root of a file system: a slash, then two or more names, after a space, quote or bracket
ABSOLUTE = re.compile(r"(?:^|[\s'\"`(=:,])(~?/[\w.+-]+/[\w.+-]+)")


def absolute_paths(text):
    return ABSOLUTE.findall(text)


def generated_files():
    found = [ROOT / "benches/margins.csv"]
    for folder in ("studies", "views", "doc"):
        found += [path for path in sorted((ROOT / folder).rglob("*")) if path.is_file() and "__pycache__" not in path.parts]
    return found


@pytest.mark.parametrize("text", ["--work /work/runs/compare4", "``/tmp/study/runs``", "(/root/x/y)",
                                  "path=/opt/pdk/sky130A", "in ~/build/study"])
def test_an_absolute_path_is_found(text):
    assert absolute_paths(text)


@pytest.mark.parametrize("text", ["build/gate-study/runs", "1/2 of VDD", "/* a Liberty comment */", "// a Verilog comment",
                                  "a ratio of 3/4", "studies/gate/table.rst", "and/or"])
def test_a_relative_path_or_a_slash_is_not_a_path(text):
    assert absolute_paths(text) == []


def test_no_file_under_studies_views_and_doc_names_a_folder_of_one_machine():
    files = generated_files()
    assert len(files) > 20
    found = {path.relative_to(ROOT): absolute_paths(path.read_text(errors="replace")) for path in files}
    assert {path: paths for path, paths in found.items() if paths} == {}
