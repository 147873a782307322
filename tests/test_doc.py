"""doc/design_review.rst: every finding of the review (R1 to R10, S1 to S5, T1 to T4) and
every case (C1 to C4) has a row with its failing case, severity, fix, test or run, and
status; an open row names a row that stands on signoff/pending."""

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
    [f"T{k}" for k in range(1, 5)] + [f"C{k}" for k in range(1, 5)]
SEVERITIES = {"critical", "major", "minor"}


def review_rows(text: str) -> dict[str, dict[str, str]]:
    """{id: {column: text}} from every table of an reStructuredText review; any docutils
    message (even INFO, which lands inside a cell), a table with other columns, an empty
    cell or an id given twice fails."""
    doc = docutils.core.publish_doctree(
        text, settings_overrides={"halt_level": docutils.utils.Reporter.WARNING_LEVEL,
                                  "report_level": docutils.utils.Reporter.SEVERE_LEVEL + 1})
    messages = [m.astext() for m in doc.findall(docutils.nodes.system_message)]
    assert not messages, f"docutils message: {messages[0]}"
    tables = list(doc.findall(docutils.nodes.table))
    assert tables, "no table"
    rows = {}
    for table in tables:
        head, *body = [[entry.astext().strip() for entry in row.findall(docutils.nodes.entry)]
                       for row in table.findall(docutils.nodes.row)]
        assert head == COLUMNS, head
        for cells in body:
            assert len(cells) == len(COLUMNS) and all(cells), f"row with an empty cell: {cells}"
            assert cells[0] not in rows, f"{cells[0]} given twice"
            rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows


def check_rows(rows: dict, pending_keys: set) -> None:
    """Each row's severity is one of SEVERITIES and its status "in place" or "open"; an open
    row names at least one key, and every key it names stands on the pending list."""
    for name, cells in rows.items():
        assert cells["severity"] in SEVERITIES, f"{name}: severity {cells['severity']!r}"
        status = cells["status"]
        assert status.startswith(("in place", "open")), f"{name}: status {status!r}"
        if status.startswith("open"):
            named = re.findall(r"\b(?:brief|ratioweight):[\w:*]+", status)
            assert named, f"{name}: open row names no pending key"
            assert set(named) <= pending_keys, f"{name}: not pending: {set(named) - pending_keys}"


def test_every_finding_and_case_has_a_row():
    rows = review_rows(REVIEW.read_text())
    assert set(FINDINGS) <= set(rows)
    pending = (ROOT / "signoff" / "pending").read_text()
    keys = {line.split()[0] for line in pending.splitlines() if line.strip() and line[0] != "#"}
    check_rows(rows, keys)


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


def row(ident, status="in place", fix="a fix", severity="major"):
    cells = [ident, "a case", severity, fix, "a test", status]
    return "   * - " + "\n     - ".join(cells)


def test_reader_takes_a_good_table():
    rows = review_rows(TABLE.format(rows=row("R1") + "\n" + row("R2")))
    assert sorted(rows) == ["R1", "R2"] and rows["R2"]["severity"] == "major"


@pytest.mark.parametrize("text, message", [
    (TABLE.format(rows=row("R1", fix="")), "row with an empty cell"),
    (TABLE.format(rows=row("R1") + "\n" + row("R1")), "R1 given twice"),
    (TABLE.format(rows=row("R1")).replace("     - status\n", ""), "list-table"),  # column short
    (TABLE.format(rows=row("R1")).replace("   * - R1", "   * R1"), "list-table"),   # garbled
    (TABLE.format(rows=row("#")), "docutils message"),            # INFO inside a cell
    ("no table here\n", "no table"),
])
def test_reader_refuses_a_bad_table(text, message):
    with pytest.raises((AssertionError, docutils.utils.SystemMessage), match=message):
        review_rows(text)


@pytest.mark.parametrize("cells, keys, message", [
    (row("R1", severity="huge"), set(), "severity 'huge'"),
    (row("R1", status="done"), set(), "status 'done'"),
    (row("R1", status="open: later"), {"brief:x"}, "names no pending key"),
    (row("R1", status="open (``brief:y``)"), {"brief:x"}, "not pending"),
])
def test_row_check_refuses(cells, keys, message):
    rows = review_rows(TABLE.format(rows=cells))
    with pytest.raises(AssertionError, match=message):
        check_rows(rows, keys)


def test_row_check_takes_open_and_in_place_rows():
    rows = review_rows(TABLE.format(rows=row("R1") + "\n" + row("R2", status="open (``brief:x``)")))
    check_rows(rows, {"brief:x"})
