import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from mica import gmid

SLOPE = 1.3
THERMAL = 0.02585
LENGTHS = (0.5, 2.0)


def threshold(length):
    return 0.40 + 0.05 / length


def ekv(vgs, length):
    """EKV-style drain current and its exact derivative for a 1 um wide device."""
    x = (vgs - threshold(length)) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(x))
    scale = 1e-6 / length
    current = scale * soft ** 2
    gm = scale * soft / (1 + np.exp(-x)) / (SLOPE * THERMAL)
    return current, gm


def synthetic_raw():
    vgs = np.arange(0.0, 1.2001, 0.005)
    columns = {name: [] for name in gmid.RAW_COLUMNS}
    for length in LENGTHS:
        current, gm = ekv(vgs, length)
        columns["l_um"].append(np.full_like(vgs, length))
        columns["vgs_v"].append(vgs)
        columns["vds_v"].append(np.full_like(vgs, 0.6))
        columns["id_a"].append(current)
        columns["gm_s"].append(gm)
        columns["gds_s"].append(current / (5.0 * length))
        columns["cgg_f"].append(np.full_like(vgs, 5e-15 * length))
        columns["vth_v"].append(np.full_like(vgs, threshold(length)))
    return {name: np.concatenate(parts) for name, parts in columns.items()}


def expected(length, gm_id):
    """Inverts the EKV gm/ID law by bisection."""
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        soft = math.log1p(math.exp(middle))
        ratio = 1 / (1 + math.exp(-middle)) / (SLOPE * THERMAL * soft)
        low, high = (middle, high) if ratio > gm_id else (low, middle)
    vgs = threshold(length) + 2 * SLOPE * THERMAL * middle
    current, gm = (float(value[0]) for value in ekv(np.array([vgs]), length))
    return {
        "vgs": vgs,
        "id_w": current,
        "gm_gds": gm / (current / (5.0 * length)),
        "ft": gm / (2 * math.pi * 5e-15 * length),
        "vth": threshold(length),
    }


@pytest.fixture
def table_dir(tmp_path):
    gmid.write_table(gmid.derive(synthetic_raw()), gmid.table_path("sg13_lv_nmos", "tt", tmp_path))
    return tmp_path


def test_derived_columns():
    raw = synthetic_raw()
    table = gmid.derive(raw)
    assert np.allclose(table["gm_id"], raw["gm_s"] / raw["id_a"])
    assert np.allclose(table["gm_gds"], raw["gm_s"] / raw["gds_s"])
    assert np.allclose(table["ft_hz"], raw["gm_s"] / (2 * math.pi * raw["cgg_f"]))
    assert np.allclose(gmid.derive(raw, width_um=2.0)["id_w"], raw["id_a"] / 2)


def test_weak_inversion_limit():
    table = gmid.derive(synthetic_raw())
    assert table["gm_id"].max() == pytest.approx(1 / (SLOPE * THERMAL), rel=0.02)


@pytest.mark.parametrize("length", LENGTHS)
@pytest.mark.parametrize("gm_id", [5.0, 10.0, 18.0, 25.0])
def test_lookup_inverts_the_law(table_dir, length, gm_id):
    found = gmid.lookup("sg13_lv_nmos", "tt", length, gm_id, table_dir)
    truth = expected(length, gm_id)
    assert found["vgs"] == pytest.approx(truth["vgs"], abs=1e-3)
    assert found["id_w"] == pytest.approx(truth["id_w"], rel=0.01)
    assert found["gm_gds"] == pytest.approx(truth["gm_gds"], rel=0.01)
    assert found["ft"] == pytest.approx(truth["ft"], rel=0.01)
    assert found["vth"] == pytest.approx(truth["vth"], abs=1e-9)


def test_length_axis_is_not_swapped(table_dir):
    short = gmid.lookup("sg13_lv_nmos", "tt", 0.5, 12.0, table_dir)
    long = gmid.lookup("sg13_lv_nmos", "tt", 2.0, 12.0, table_dir)
    assert short["vth"] == pytest.approx(0.5)
    assert long["vth"] == pytest.approx(0.425)
    assert short["id_w"] == pytest.approx(4 * long["id_w"], rel=0.01)


def test_length_interpolation_is_logarithmic(table_dir):
    short = gmid.lookup("sg13_lv_nmos", "tt", 0.5, 12.0, table_dir)
    long = gmid.lookup("sg13_lv_nmos", "tt", 2.0, 12.0, table_dir)
    middle = gmid.lookup("sg13_lv_nmos", "tt", 1.0, 12.0, table_dir)
    assert middle["vth"] == pytest.approx((short["vth"] + long["vth"]) / 2)
    assert middle["id_w"] == pytest.approx(math.sqrt(short["id_w"] * long["id_w"]))
    weight = math.log(0.7 / 0.5) / math.log(2.0 / 0.5)
    near_short = gmid.lookup("sg13_lv_nmos", "tt", 0.7, 12.0, table_dir)
    assert near_short["vth"] == pytest.approx((1 - weight) * short["vth"] + weight * long["vth"])


@pytest.mark.parametrize("length, gm_id", [(0.2, 10.0), (3.0, 10.0), (1.0, 45.0), (1.0, 0.5)])
def test_out_of_range_raises(table_dir, length, gm_id):
    with pytest.raises(ValueError):
        gmid.lookup("sg13_lv_nmos", "tt", length, gm_id, table_dir)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.lookup("sg13_lv_nmos", "ss_cold", 1.0, 10.0, tmp_path)


def garble(text, how):
    lines = text.splitlines()
    if how == "column":
        lines[0] = lines[0].replace("gm_id", "gmid")
    elif how == "text":
        lines[5] = lines[5].replace(",", ",x", 1)
    elif how == "nan":
        lines[5] = "nan," + lines[5].split(",", 1)[1]
    elif how == "empty":
        lines = lines[:1]
    elif how == "short":
        lines[5] = lines[5].rsplit(",", 1)[0]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["column", "text", "nan", "empty", "short"])
def test_garbled_table_raises(table_dir, how):
    path = gmid.table_path("sg13_lv_nmos", "tt", table_dir)
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(ValueError):
        gmid.lookup("sg13_lv_nmos", "tt", 0.5, 10.0, table_dir)


def test_derive_rejects_missing_or_negative_columns():
    raw = synthetic_raw()
    del raw["cgg_f"]
    with pytest.raises(ValueError):
        gmid.derive(raw)
    raw = synthetic_raw()
    raw["id_a"][3] = -1e-9
    with pytest.raises(ValueError):
        gmid.derive(raw)


def test_pmos_deck_sweeps_negative():
    deck = gmid.sweep_deck("sg13_lv_pmos", "ss_cold")
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".temp -20.0" in deck
    assert "vd d 0 -0.6000" in deck
    assert "dc vg 0 -1.2000 -0.0100" in deck
    assert deck.count("sg13_lv_pmos w=1.0u") == len(gmid.DEVICES["sg13_lv_pmos"].lengths_um)


def ngspice_ready():
    root = os.environ.get("PDK_ROOT")
    return shutil.which("ngspice") and root and Path(root, "ihp-sg13g2").exists()


@pytest.mark.skipif(not ngspice_ready(), reason="needs ngspice and the SG13G2 kit")
def test_kit_nmos_weak_inversion(tmp_path):
    table = gmid.read_table(gmid.build_table("sg13_lv_nmos", "tt", tmp_path))
    rows = np.isclose(table["l_um"], 1.0)
    vgs, current, gm = table["vgs_v"][rows], table["id_a"][rows], table["gm_s"][rows]
    weak = float(np.interp(table["vth_v"][rows][0] - 0.1, vgs, table["gm_id"][rows]))
    assert 20 < weak < 35
    strong = np.argmin(np.abs(vgs - 0.8))
    assert gm[strong] == pytest.approx(np.gradient(current, vgs)[strong], rel=0.01)
