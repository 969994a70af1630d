import pytest

from bioisolink import plot


def spec_tree(root, levels=16):
    for corner in plot.CORNERS:
        for bench, name, text in (("ac", "zt_dark.txt", " frequency zt\n 1e3 70.8\n 1e9 60.0\n"),
                                  ("noise", "density_dark.txt", " frequency inoise_spectrum\n 1e3 2e-12\n 1e7 3e-12\n")):
            folder = root / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / name).write_text(text)
        folder = root / "dac" / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "levels.txt").write_text(" ".join(f"{0.8 + 0.014 * code:.4f}" for code in range(levels)) + "\n")


def test_curves_write_three_plots(tmp_path):
    spec_tree(tmp_path / "spec")
    plot.curves(tmp_path / "spec", tmp_path)
    for name in ("transimpedance.png", "noise_density.png", "trim_levels.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_missing_or_short_data_fails(tmp_path):
    spec_tree(tmp_path / "spec", levels=15)
    with pytest.raises(plot.PlotError):
        plot.curves(tmp_path / "spec", tmp_path)
    with pytest.raises(plot.PlotError):
        plot.curves(tmp_path / "nothing", tmp_path)


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "zt.txt"
    path.write_text(" frequency zt\n 1e3 seventy\n 1e9 60\n")
    with pytest.raises(plot.PlotError):
        plot.read_columns(path, 2)
    path.write_text(" frequency zt\n 1e3 70.8\n")
    with pytest.raises(plot.PlotError):
        plot.read_columns(path, 2)
