# ----------------------------------------------------------------------
# test_results.py  results table picks the worst figure
# ----------------------------------------------------------------------
import pytest

from gaucorr import results

ROWS = [{"name": "gain", "min": 40, "unit": "dB"}, {"name": "noise", "max": 0.8, "unit": "mV"}]


def write(path, entries):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in entries]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [(51.0, 47.0), (47.0, 51.0)])
def test_worst_sample_in_both_orders(tmp_path, order):
    path = write(tmp_path / "values.csv", [("gain", "tt sample 1", order[0]), ("gain", "tt sample 2", order[1]),
                                           ("noise", "tt temp=85", 0.3), ("noise", "fast_hot temp=85", 0.5)])
    text = results.table(results.read_values(path), ROWS, "extracted blocks")
    assert "| gain | at least 40 | dB | 47 |" in text
    assert "| noise | at most 0.8 | mV | 0.3 |  | 0.5 | extracted blocks |" in text


def test_row_without_figures_is_pending(tmp_path):
    path = write(tmp_path / "values.csv", [("noise", "tt", 0.3)])
    assert "| gain | at least 40 | dB | no value | no value | no value | pending |" in results.table(results.read_values(path), ROWS, "schematic")


@pytest.mark.parametrize("drawn, source", [(results.BLOCKS, "extracted blocks"),
                                           (("gaucorr_ota", "gaucorr_cmfb"), "extracted cmfb, ota"),
                                           ((), "schematic")])
def test_source_follows_the_drawn_leaves(drawn, source):
    config = {"cell": [{"name": name, "layout": f"build/layout/{name}.gds"} for name in drawn]}
    assert results.channel_source(config) == source


def test_empty_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        results.read_values(path)


@pytest.mark.parametrize("figure, source", [("model.snr_db", "model, block runs on extracted blocks"),
                                            ("logic.bench_failures", "RTL in Icarus"),
                                            ("frames.decode_error_pct", "extracted blocks")])
def test_source_follows_the_bench(tmp_path, figure, source):
    path = write(tmp_path / "values.csv", [("row", "tt", 1.0)])
    rows = [{"name": "row", "figure": figure, "max": 2}]
    assert results.table(results.read_values(path), rows, "extracted blocks").endswith(f"| {source} |")


def test_datasheet_table_holds_every_corner(tmp_path):
    path = write(tmp_path / "values.csv", [("noise", "tt", 0.3), ("noise", "slow_cold", 0.4), ("noise", "fast_hot", 0.5)])
    text = results.sheet_table(results.read_values(path), ROWS[1:], "extracted blocks")
    assert text.splitlines()[:4] == ["", ".. list-table::", "   :header-rows: 1", ""]
    assert "   * - noise\n     - at most 0.8\n     - mV\n     - 0.3\n     - 0.4\n     - 0.5\n     - extracted blocks" in text


def test_missing_markers_fail():
    with pytest.raises(ValueError, match="datasheet.rst"):
        results.replace("no markers here", "channel", "", results.SHEET_MARKERS, "datasheet.rst")
