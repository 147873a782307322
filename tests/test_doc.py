"""doc/design_review.rst: every finding of the review (R1 to R10, S1 to S5) and every case
(C1 to C4) has a row with its failing case, severity, fix, test or run, and status; an open
row names a row that stands on signoff/pending."""

import re
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
COLUMNS = ["id", "failing case", "severity", "fix", "test or run that holds it", "status"]
FINDINGS = [f"R{k}" for k in range(1, 11)] + [f"S{k}" for k in range(1, 6)] + \
    [f"C{k}" for k in range(1, 5)]
SEVERITIES = {"critical", "major", "minor"}


def review_rows(text: str) -> dict[str, dict[str, str]]:
    """{id: {column: text}} from every table of an reStructuredText review; any docutils
    warning, a table with other columns, an empty cell or an id given twice fails."""
    doc = docutils.core.publish_doctree(
        text, settings_overrides={"halt_level": docutils.utils.Reporter.WARNING_LEVEL,
                                  "report_level": docutils.utils.Reporter.SEVERE_LEVEL + 1})
    tables = list(doc.findall(docutils.nodes.table))
    assert tables, "no table"
    rows = {}
    for table in tables:
        head, *body = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
                       for row in table.findall(docutils.nodes.row)]
        assert head == COLUMNS, head
        for cells in body:
            assert len(cells) == len(COLUMNS) and all(cells), cells
            assert cells[0] not in rows, f"{cells[0]} given twice"
            rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows


def test_every_finding_and_case_has_a_row():
    rows = review_rows(REVIEW.read_text())
    assert set(FINDINGS) <= set(rows)
    pending = (ROOT / "signoff" / "pending").read_text()
    keys = {line.split()[0] for line in pending.splitlines() if line.strip() and line[0] != "#"}
    for name, row in rows.items():
        assert row["severity"] in SEVERITIES, name
        status = row["status"]
        assert status.startswith(("in place", "open")), name
        if status.startswith("open"):
            named = re.findall(r"\b(?:brief|ratioweight):[\w:*]+", status)
            assert named and set(named) <= keys, (name, named)


TABLE = """
.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run that holds it
     - status
{rows}
"""


def row(ident, status="in place", fix="a fix"):
    cells = [ident, "a case", "major", fix, "a test", status]
    return "   * - " + "\n     - ".join(cells)


def test_reader_takes_a_good_table():
    rows = review_rows(TABLE.format(rows=row("R1") + "\n" + row("R2")))
    assert sorted(rows) == ["R1", "R2"] and rows["R2"]["severity"] == "major"


@pytest.mark.parametrize("text", [
    TABLE.format(rows=row("R1", fix="")),                        # an empty cell
    TABLE.format(rows=row("R1") + "\n" + row("R1")),             # an id twice
    TABLE.format(rows=row("R1")).replace("     - status\n", ""),  # a column short
    TABLE.format(rows=row("R1")).replace("   * - R1", "   * R1"),  # garbled list-table
    "no table here\n",
])
def test_reader_refuses_a_bad_table(text):
    with pytest.raises(Exception):
        review_rows(text)
