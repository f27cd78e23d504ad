import os
import re

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

from conftest import PENDING, pending_keys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = os.path.join(ROOT, "doc", "design_review.rst")

CASES = ([f"review R{n}" for n in range(1, 33)] + [f"second review, case {n}" for n in range(1, 6)]
         + [f"fourth review, M{n}" for n in range(1, 7)] + [f"fifth review, M{n}" for n in (7, 8)]
         + ["sixth review, M9"])
COLUMNS = ["case", "severity", "fix", "covered by"]


def read_table(path):
    """[[cell text, ...], ...] of the one table in PATH; docutils errors fail."""
    with open(path) as f:
        source = f.read()
    doctree = docutils.core.publish_doctree(
        source, source_path=path,
        settings_overrides={"report_level": docutils.utils.Reporter.WARNING_LEVEL,
                            "halt_level": docutils.utils.Reporter.WARNING_LEVEL})
    tables = list(doctree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise ValueError(f"{path}: {len(tables)} tables, not one")
    return [[" ".join(entry.astext().split()) for entry in row.findall(docutils.nodes.entry)]
            for row in tables[0].findall(docutils.nodes.row)]


def test_a_garbled_table_fails(tmp_path):
    garbled = tmp_path / "garbled.rst"
    garbled.write_text(".. list-table::\n   :header-rows: 1\n\n   * - case\n     - severity\n   * - only one\n")
    with pytest.raises(docutils.utils.SystemMessage):
        read_table(str(garbled))


def test_every_finding_has_one_row_of_four_columns():
    header, *rows = read_table(TABLE)
    assert header == COLUMNS
    assert all(len(row) == len(COLUMNS) for row in rows)
    names = [re.match(r"(review R\d+|second review, case \d|(?:fourth|fifth|sixth) review, M\d)\. ", row[0])
             for row in rows]
    assert all(names), [row[0][:30] for row, name in zip(rows, names) if not name]
    assert sorted(name.group(1) for name in names) == sorted(CASES)


def test_severity_is_one_of_three_levels():
    _, *rows = read_table(TABLE)
    assert {row[1] for row in rows} <= {"high", "medium", "low"}


def test_covered_by_names_only_rows_that_are_pending():
    _, *rows = read_table(TABLE)
    keys = pending_keys(PENDING)
    for row in rows:
        kinds = "review|case2|bench|check|fault|block|cell|view|routed|taps|layout"
        for key in re.findall(rf"\b((?:{kinds}):[\w.]+(?::[\w.]+)*)", row[3]):
            assert key in keys, f"{row[0][:20]}: {key} is not a row of signoff/pending"


def test_every_open_finding_in_pending_stands_in_the_table():
    _, *rows = read_table(TABLE)
    cited = " ".join(row[3] for row in rows)
    for key in pending_keys(PENDING):
        if key.startswith(("review:", "case2:")):
            assert re.search(rf"\b{re.escape(key)}\b", cited), f"{key} is pending but no row of the table cites it"
