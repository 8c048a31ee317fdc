from pathlib import Path

import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
SEVERITIES = {"high", "medium", "low"}
FINDINGS = [f"DR-{number}" for number in range(1, 22)] + [f"Case {number}" for number in range(1, 6)]


def review_rows(text: str) -> list[dict[str, str]]:
    # halt at level 2, so a warning raises instead of rendering a broken table
    tree = publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 2})
    tables = [table for table in tree.findall(nodes.table) if table.next_node(nodes.thead)]
    header_cells = lambda table: [entry.astext() for entry in table.next_node(nodes.thead).findall(nodes.entry)]
    review = [table for table in tables if "Failing case" in header_cells(table)]
    if len(review) != 1:
        raise ValueError(f"expected one review table, found {len(review)}")

    header = header_cells(review[0])
    rows = []
    for row in review[0].next_node(nodes.tbody).findall(nodes.row):
        cells = [entry.astext().strip() for entry in row.findall(nodes.entry)]
        rows.append(dict(zip(header, cells)))
    return rows


def check_rows(rows: list[dict[str, str]]) -> None:
    findings = [row.get("Finding") for row in rows]
    if findings != FINDINGS:
        raise ValueError(f"findings {findings} are not DR-1 to DR-21 and cases 1 to 5 in order")
    for row in rows:
        if row.get("Severity") not in SEVERITIES:
            raise ValueError(f"{row['Finding']} has severity {row.get('Severity')!r}")
        if not row.get("Fix, or reason for none") or not row.get("Covered by"):
            raise ValueError(f"{row['Finding']} names no fix or no cover")


def test_committed_table_renders_with_a_severity_in_every_row():
    rows = review_rows(TABLE.read_text())
    check_rows(rows)
    assert len(rows) == len(FINDINGS)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        review_rows((tmp_path / "design_review.rst").read_text())


def test_row_short_of_a_cell_fails_rendering():
    text = TABLE.read_text().replace("     - medium\n", "", 1)
    with pytest.raises(SystemMessage):
        review_rows(text)


def test_unknown_severity_fails():
    rows = review_rows(TABLE.read_text())
    rows[3]["Severity"] = "severe"
    with pytest.raises(ValueError, match="DR-4 has severity"):
        check_rows(rows)


def test_missing_finding_fails():
    rows = review_rows(TABLE.read_text())
    with pytest.raises(ValueError, match="not DR-1 to DR-21"):
        check_rows(rows[:-1])


def test_document_without_the_table_fails():
    with pytest.raises(ValueError, match="found 0"):
        review_rows("Review\n======\n\nNo table yet.\n")


@pytest.mark.parametrize("page", sorted((ROOT / "doc").glob("*.rst")), ids=lambda page: page.name)
def test_every_doc_page_renders_without_a_warning(page):
    publish_doctree(page.read_text(), settings_overrides={"halt_level": 2, "report_level": 2})
