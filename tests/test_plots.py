# ----------------------------------------------------------------------
# test_plots.py  run folders and refusals of the curve generator
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_record
from gaucorr import plots, waves

BLOCKS = ("gaucorr_array", "gaucorr_bias", "gaucorr_ota", "gaucorr_cmfb", "gaucorr_cds")
EXTRACTED = "".join(f"* {block}, extracted by Magic\n" for block in BLOCKS)
SCHEMATIC = "".join(f"* {block}\n" for block in BLOCKS)


def loop_run(folder, cells=EXTRACTED, unity=2e6, margin=60.0):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    frequency = np.logspace(1, 9, 321)
    gain = unity / (1j * frequency) * np.exp(-2j * np.pi * frequency * (90 - margin) / (360 * unity))
    record = {"frequency": frequency, "loop_db": 20 * np.log10(np.abs(gain)),
              "loop_deg": np.degrees(np.unwrap(np.angle(gain)))}
    for point in ("vcm", "swing"):
        write_record(folder / f"cmfb_loop_{point}.dat", record)
    return folder


def generate(spec, out, *extra):
    plots.main(["--label", "commit 0000000, test", "--out", str(out), "--only", "cmfb_loop", *extra, str(spec)])


def test_corners_present_are_plotted(tmp_path, capsys):
    for corner in ("fast_hot", "tt"):
        loop_run(tmp_path / "spec" / "cmfb_stb" / corner)
    generate(tmp_path / "spec", tmp_path / "img")
    assert "cmfb_stb bench at tt, fast_hot, extracted blocks, run of commit 0000000, test" in capsys.readouterr().out
    image = tmp_path / "img" / "cmfb_loop.png"
    assert image.read_bytes()[:4] == b"\x89PNG" and image.stat().st_size < 100_000


def test_runs_sorted_by_corner_and_sample(tmp_path):
    for name in ("tt_sample_10", "fast_hot_sample_1", "tt_sample_2"):
        (tmp_path / "psrr" / name).mkdir(parents=True)
    runs = plots.bench_runs([tmp_path / "elsewhere", tmp_path], "psrr")
    assert list(runs) == ["tt", "fast_hot"]
    assert [run.name for run in runs["tt"]] == ["tt_sample_2", "tt_sample_10"]


def test_schematic_run_is_named_so(tmp_path, capsys):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt", cells=SCHEMATIC)
    generate(tmp_path / "spec", tmp_path / "img")
    assert "cmfb_stb bench at tt, schematic," in capsys.readouterr().out


def test_mixed_netlists_fail(tmp_path):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    loop_run(tmp_path / "spec" / "cmfb_stb" / "slow_cold", cells=SCHEMATIC)
    with pytest.raises(plots.PlotError, match="mix"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_missing_record_fails_and_writes_nothing(tmp_path):
    run = loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    (run / "cmfb_loop_swing.dat").unlink()
    with pytest.raises(waves.RecordError, match="cmfb_loop_swing.dat"):
        generate(tmp_path / "spec", tmp_path / "img")
    assert not (tmp_path / "img").exists()


def test_garbled_record_fails(tmp_path):
    run = loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    (run / "cmfb_loop_vcm.dat").write_text("frequency loop_db loop_deg\n1e3 40 -9O\n1e4 20 -90\n")
    with pytest.raises(waves.RecordError):
        generate(tmp_path / "spec", tmp_path / "img")


def test_missing_bench_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plots.PlotError, match="no run of cmfb_stb"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_run_at_another_corner_fails(tmp_path):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "ss_cold_low_vdd")
    with pytest.raises(plots.PlotError, match="none of the corners"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_several_runs_at_a_corner_fail(tmp_path):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt_temp_27")
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt_temp_85")
    with pytest.raises(plots.PlotError, match="takes one"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_cells_netlist_missing_fails(tmp_path):
    run = loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    (run / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cells.spice"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_cells_netlist_without_the_blocks_fails(tmp_path):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt", cells="* gaucorr_ota, extracted by Magic\n")
    with pytest.raises(plots.PlotError, match="does not name gaucorr_array, gaucorr_bias, gaucorr_cmfb, gaucorr_cds"):
        generate(tmp_path / "spec", tmp_path / "img")


def test_unknown_plot_fails(tmp_path):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    with pytest.raises(plots.PlotError, match="no plot named"):
        plots.main(["--label", "x", "--only", "bode", str(tmp_path / "spec")])


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_label_file_fails(tmp_path, content):
    loop_run(tmp_path / "spec" / "cmfb_stb" / "tt")
    (tmp_path / "label").write_text(content)
    with pytest.raises(plots.PlotError, match="label"):
        plots.main(["--label-file", str(tmp_path / "label"), "--only", "cmfb_loop", str(tmp_path / "spec")])


def test_label_is_required(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path)])
