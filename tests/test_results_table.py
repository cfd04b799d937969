# ----------------------------------------------------------------------
# test_results_table.py   results tables from a signoff run
# ----------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402


def run(folder, rows, items=()):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value},x,schematic" for name, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    report = {"checks": {"spec": {"items": [{"name": name, "status": status} for name, status in items]}}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


def table(lines):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:] for line in lines[2:]}


def test_rows_without_a_figure_print_pending(tmp_path):
    rows = table(results_table.markdown(run(tmp_path / "run", [("thd_r1", "typ", -60.0)])))
    assert rows["thd_r1"][1:4] == ["-60", "pending", "pending"]
    assert rows["model_thd_r1"][1:4] == ["pending", "", ""]
    assert rows["model_sndr"][-1] == "stretch, pending |"


def test_samples_give_their_span(tmp_path):
    values = [("offset_trimmed", f"typ sample {index}", value) for index, value in enumerate((1.5, -2.0, 0.5), 1)]
    rows = table(results_table.markdown(run(tmp_path / "run", values)))
    assert rows["offset_trimmed"][1] == "-2 to 1.5 (3 samples)"


def test_status_of_the_report_is_kept(tmp_path):
    folder = run(tmp_path / "run", [("gain_r1", "typ", 300.0)], [("gain_r1", "fail"), ("thd_r1", "pass")])
    rows = table(results_table.markdown(folder))
    assert rows["gain_r1"][-1] == "missed |"
    assert rows["thd_r1"][-1] == "met |"


def test_missing_values_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="no values.csv"):
        results_table.markdown(tmp_path)


def test_readme_table_is_replaced_in_place(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n\n{results_table.HEADER}\n|---|\n| old | row |\n\nafter\n")
    results_table.replace_table(readme, [results_table.HEADER, "| new | row |"])
    assert readme.read_text() == f"before\n\n{results_table.HEADER}\n| new | row |\n\nafter\n"


def test_readme_without_a_table_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    with pytest.raises(results_table.TableError, match="no results table"):
        results_table.replace_table(readme, [results_table.HEADER])


def test_gain_code_that_lost_an_edge_is_named(tmp_path):
    run = tmp_path / "gains" / "spec" / "gain_codes_r2" / "typ"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* vtc_core, extracted by Magic\n")
    (run / "command.log").write_text("converts_code0_r2 = 0\nconverts_code1_r2 = 1\n"
                                     "gain_code1_r2_ps_per_v = 640.000\n")
    arguments = type("Arguments", (), {"gains": tmp_path / "gains"})
    lines = results_table.gains_rst(arguments)
    rows = {line.split("- ")[1]: index for index, line in enumerate(lines) if line.startswith("   * - ")}
    first, second = rows["000"], rows["001"]
    assert lines[first + 4] == "     - edge lost"
    assert lines[second + 4] == "     - 640.0"
    assert lines[second + 1] == "     - pending"
