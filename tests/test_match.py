# Match and tank centre tests

import numpy as np
import pytest

from lna_measure import MeasurementError, match
from synthetic import write_touchstone


def resonances(frequency, s11_dip_ghz, s21_peak_ghz):
    # Build a return-loss dip and a gain peak at separate frequencies
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    ghz = frequency / 1e9
    s[:, 0, 0] = 0.9 - 0.8 * np.exp(-((ghz - s11_dip_ghz) / 0.2) ** 2)
    s[:, 1, 0] = 1.0 + 4.0 * np.exp(-((ghz - s21_peak_ghz) / 0.3) ** 2)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.3
    return s


@pytest.fixture
def frequency():
    return np.linspace(0.1e9, 10e9, 991)


def test_centres_are_found_apart(tmp_path, frequency):
    path = write_touchstone(tmp_path / "apart.s2p", frequency, resonances(frequency, 2.62, 2.25))
    figures = match.centres(path)
    print(figures)
    assert figures == pytest.approx({"s11_min_ghz": 2.62, "s21_peak_ghz": 2.25}, abs=1e-6)


def test_centres_swap_with_the_network(tmp_path, frequency):
    path = write_touchstone(tmp_path / "swapped.s2p", frequency, resonances(frequency, 2.25, 2.62))
    assert match.centres(path) == pytest.approx({"s11_min_ghz": 2.25, "s21_peak_ghz": 2.62}, abs=1e-6)


def test_centre_on_the_search_edge_fails(tmp_path, frequency):
    path = write_touchstone(tmp_path / "edge.s2p", frequency, resonances(frequency, 0.5, 2.35))
    with pytest.raises(MeasurementError, match="edge of the search"):
        match.centres(path)


def test_missing_file_fails(tmp_path, capsys):
    assert match.main([str(tmp_path / "absent.s2p")]) == 1
    assert "absent.s2p: file is missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n2.3e9 nonsense\n")
    assert match.main([str(path)]) == 1
    assert "match: error: " in capsys.readouterr().err
