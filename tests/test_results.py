# ==============================================================================
#  test_results.py  --  typical results table from spec tables
# ==============================================================================

import subprocess
import sys

from conftest import CASES, ROOT

EXTRACTED = "extracted ikal_core, schematic ikal_bias and ikal_dac"


def results(runs, out, *benches):
    return subprocess.run([sys.executable, "tools/results.py", *benches, "--runs", str(runs), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def table_rows(path):
    rows = []
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows.append((cells[0], cells[-2], cells[-1]))
    return rows


# ------------------------------------------------------------------------------
#  Statuses
# ------------------------------------------------------------------------------

def test_every_status_of_signoff_is_taken(tmp_path):
    out = tmp_path / "table.md"
    result = results(CASES / "results_statuses", out, "sp", "noise")
    assert result.returncode == 0, result.stderr
    statuses = [status for _, status, _ in table_rows(out)]
    assert statuses == ["met", "missed", "met", "missed", "not measured",
                        "met (stretch)", "missed (stretch)", "measured (stretch)", "measured (stretch)",
                        "met (stretch)", "missed (stretch)", "not measured (stretch)"]


def test_source_column_and_header(tmp_path):
    out = tmp_path / "table.md"
    assert results(CASES / "results_statuses", out, "sp", "noise").returncode == 0
    lines = out.read_text().splitlines()
    assert lines[0].endswith("| Status | Source |")
    assert lines[1].count("---") == 9
    assert {source for _, _, source in table_rows(out)} == {EXTRACTED}


def test_escaped_bar_stays_in_its_cell(tmp_path):
    out = tmp_path / "table.md"
    assert results(CASES / "results_statuses", out, "sp").returncode == 0
    assert r"greatest S11 with a \| in its name" in out.read_text()


def test_benches_in_either_order_give_the_same_rows(tmp_path):
    first, second = tmp_path / "first.md", tmp_path / "second.md"
    assert results(CASES / "results_statuses", first, "sp", "noise").returncode == 0
    assert results(CASES / "results_statuses", second, "noise", "sp").returncode == 0
    assert sorted(table_rows(first)) == sorted(table_rows(second))
    assert table_rows(second)[0][1] == "met (stretch)"


# ------------------------------------------------------------------------------
#  Refused inputs
# ------------------------------------------------------------------------------

def test_unknown_status_fails(tmp_path):
    out = tmp_path / "table.md"
    result = results(CASES / "results_unknown", out, "sp")
    assert result.returncode == 1
    assert "unknown status 'passed on the schematic'" in result.stderr
    assert not out.exists()


def test_missing_table_fails(tmp_path):
    out = tmp_path / "table.md"
    result = results(CASES / "results_statuses", out, "sp", "tone")
    assert result.returncode == 1
    assert "no table for bench tone" in result.stderr
    assert not out.exists()


def test_bench_outside_the_cells_file_fails(tmp_path):
    result = results(CASES / "results_statuses", tmp_path / "table.md", "nobench")
    assert result.returncode == 1
    assert "bench nobench is not in" in result.stderr
