import math
from pathlib import Path

import numpy as np
import pytest

from farl import gmid

CASES = Path(__file__).parent / "cases"

# EKV-style curve: gm/ID = 2 / (n Ut (1 + sqrt(1 + 4 ic)))
SLOPE = 1.3
THERMAL = 0.02585
SPECIFIC = 1e-7


def ekv_gmid(ic):
    return 2 / (SLOPE * THERMAL * (1 + np.sqrt(1 + 4 * ic)))


def ekv_ic(ratio):
    return ((2 / (ratio * SLOPE * THERMAL) - 1) ** 2 - 1) / 4


@pytest.fixture
def synthetic(tmp_path):
    # Ten points a decade. Below ic=1e-2 gm/ID is pulled down, as leakage
    # does, so that gm/ID=20 also appears on the weak side of the peak.
    ic = np.logspace(-5, 2, 71)
    ratio = ekv_gmid(ic) * np.minimum(1, (ic / 1e-2) ** 0.3)
    vgs = 0.45 + SLOPE * THERMAL * (np.sqrt(1 + 4 * ic) - 2 + np.log(np.sqrt(1 + 4 * ic) - 1))
    rows = []
    for vds in (0.2, 0.6):
        for point in range(len(ic)):
            density = SPECIFIC * ic[point]
            rows.append((4, vds, vgs[point], 10 * density, density, ratio[point],
                         0.05, ratio[point] / 0.05, 0.05, 1e-13, 1e6))
    path = tmp_path / "synthetic_tt.csv"
    gmid.write_table(path, rows)
    return path


def test_lookup_interpolates_on_strong_side(synthetic):
    curves = gmid.load_table(synthetic)
    for target in (20, 12, 5):
        point = gmid.lookup(curves, 4, 0.2, gmid=target)
        expected = SPECIFIC * ekv_ic(target)
        assert point["id_per_w"] == pytest.approx(expected, rel=0.01)

    density = SPECIFIC * 3.0
    point = gmid.lookup(curves, 4, 0.6, idw=density)
    assert point["gm_id"] == pytest.approx(ekv_gmid(3.0), rel=0.01)

    with pytest.raises(ValueError):
        gmid.lookup(curves, 4, 0.2, gmid=40)


def test_garbled_or_missing_table_raises(tmp_path):
    with pytest.raises(gmid.TableError):
        gmid.load_table(CASES / "gmid_garbled_tt.csv")
    with pytest.raises(gmid.TableError):
        gmid.load_table(tmp_path / "absent_tt.csv")

    arguments = ["lookup", "gmid_garbled", "--l", "4", "--gmid", "20", "--tables", str(CASES)]
    assert gmid.main(arguments) != 0


def test_missing_curve_raises(synthetic):
    curves = gmid.load_table(synthetic)
    with pytest.raises(gmid.TableError):
        gmid.lookup(curves, 2, 0.2, gmid=20)
