import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "supply_temp"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_tuning = load("plot_tuning")
plot_supply_temp = load("plot_supply_temp")


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == PNG_SIGNATURE


# supply and temperature

def test_supply_temp_case_makes_a_picture(tmp_path):
    picture = tmp_path / "supply_temp.png"
    sources = [CASES / "test_case_supply.csv", CASES / "test_case_temperature.csv"]
    assert plot_supply_temp.main([*map(str, sources), str(picture)]) == 0
    assert is_png(picture)


def test_supply_temp_reads_model_points_beside_the_table():
    points = plot_supply_temp.read_points([CASES / "test_case_supply.csv", CASES / "test_case_temperature.csv"])
    assert points[1.62, 27.0]["model_usb_dbm"] == -17.0
    assert points[1.8, -40.0]["model_image_dbc"] == -66.0
    assert "model_usb_dbm" not in points[1.8, 27.0]


def test_supply_temp_missing_file_fails(tmp_path):
    picture = tmp_path / "supply_temp.png"
    sources = [CASES / "test_case_supply.csv", tmp_path / "absent.csv"]
    assert plot_supply_temp.main([*map(str, sources), str(picture)]) == 1
    assert not picture.exists()


def test_supply_temp_garbled_file_fails(tmp_path):
    picture = tmp_path / "supply_temp.png"
    sources = [CASES / "test_case_garbled.csv", CASES / "test_case_temperature.csv"]
    assert plot_supply_temp.main([*map(str, sources), str(picture)]) == 1
    assert not picture.exists()


def test_supply_temp_lacking_a_point_fails(tmp_path):
    picture = tmp_path / "supply_temp.png"
    sources = [CASES / "test_case_supply.csv"]
    assert plot_supply_temp.main([*map(str, sources), str(picture)]) == 1
    assert not picture.exists()


# tuning curves, from a made-up run folder written here

def made_up_frequency(band, vtune):
    return 1950.0 - 30.0 * band + 100.0 * vtune


def write_runs(root, skip=None, garble=None):
    bench = root / "spec" / "tuning_curve"
    for corner in plot_tuning.CORNERS:
        for band in plot_tuning.BANDS:
            folder = bench / f"{corner}_band_{band}.0"
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n* test case, {corner}\n")
            lines = ["test case: made-up tuning figures", "t_first = 7.8e-08"]
            for index in plot_tuning.POINTS:
                vtune = 0.1 + index * 0.2
                if (corner, band, index) != skip:
                    lines.append(f"f_b{band}_v{index}_mhz = {made_up_frequency(band, vtune):.2f}")
                lines.append(f"vtune_v{index}_v = {vtune:.4f}")
            if (corner, band) == garble:
                lines[-1] = "vtune_v6_v = 1.3.0"
            (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_tuning_runs_make_a_picture(tmp_path):
    write_runs(tmp_path)
    picture = tmp_path / "qvco_tuning.png"
    assert plot_tuning.main([str(tmp_path), str(picture)]) == 0
    assert is_png(picture)


def test_tuning_crossings_of_the_dect_band():
    def curve(band):
        return [(0.1 + index * 0.2, made_up_frequency(band, 0.1 + index * 0.2)) for index in plot_tuning.POINTS]

    # band 3 runs 1870 to 1990 MHz over 0.1 to 1.3 V, band 0 stays above 1950 MHz
    assert plot_tuning.crossing(curve(3), 1880.0) == pytest.approx(0.2)
    assert plot_tuning.crossing(curve(3), 1900.0) == pytest.approx(0.4)
    assert plot_tuning.crossing(curve(0), 1880.0) is None


def test_tuning_missing_point_fails(tmp_path):
    write_runs(tmp_path, skip=("ss_cold", 5, 2))
    picture = tmp_path / "qvco_tuning.png"
    assert plot_tuning.main([str(tmp_path), str(picture)]) == 1
    assert not picture.exists()


def test_tuning_missing_folder_fails(tmp_path):
    picture = tmp_path / "qvco_tuning.png"
    assert plot_tuning.main([str(tmp_path / "absent"), str(picture)]) == 1
    assert not picture.exists()


def test_tuning_garbled_log_fails(tmp_path):
    write_runs(tmp_path, garble=("ff_cold", 7))
    picture = tmp_path / "qvco_tuning.png"
    assert plot_tuning.main([str(tmp_path), str(picture)]) == 1
    assert not picture.exists()
