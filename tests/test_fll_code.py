"""FLL pump current code: damping, table and package"""

import copy
import json
import math
import re
from pathlib import Path

import pytest

from pll.model import ModelInputError, load_params
from pll.model.design import (FLL_DAMPING_RANGE, fll_code_table, fll_damping, fll_damping_figures,
                              fll_settling)
from pll.model.params import fll_code_currents, with_fll_code
from pll.model.table import LOCK_CLAIM_CYCLES, fcodes_for, package_text

CASES = Path(__file__).parent / "cases" / "model"
CURRENTS = [10e-6, 20e-6, 40e-6, 80e-6]
R_OHM, C1_F = 3500.0, 100e-12


@pytest.fixture(scope="module")
def typical():
    return load_params(CASES / "tt_ratio12.json")


def kvco_for(damping, current, ratio=12):
    """Kvco that gives a damping at a pump current, from wn = 2 zeta / (R C1)."""
    omega = 2 * damping / (R_OHM * C1_F)
    return omega ** 2 * ratio * C1_F / current


def line(kvco, lock_v, target=600e6, low=0.48, high=1.3):
    """A straight tuning through the target at lock_v."""
    return [[low, target + kvco * (low - lock_v)], [high, target + kvco * (high - lock_v)]]


def corner(typical, name, bands):
    """The typical parameters with the given straight bands, {band: (kvco, lock_v)}."""
    params = copy.deepcopy(typical)
    params["corner"] = name
    params["filter"].update(r_ohm=R_OHM, c1_f=C1_F)
    params["fll"]["icp_codes_a"] = list(CURRENTS)
    params["ring"]["tuning"] = {str(band): line(*spec) for band, spec in bands.items()}
    return params


# damping

def test_damping_known_answer(typical):
    print("50 uA into 3.5 kOhm and 100 pF at N = 12 and 300 MHz/V has a damping of 0.619")
    params = corner(typical, "tt", {3: (300e6, 0.9)})
    assert fll_damping(params, 300e6, 50e-6) == pytest.approx(0.6187, abs=5e-4)
    assert fll_damping(params, 300e6, 100e-6) == pytest.approx(0.6187 * math.sqrt(2), abs=5e-4)
    eight = copy.deepcopy(params)
    eight["ratio"] = 8
    assert fll_damping(eight, 300e6, 50e-6) == pytest.approx(0.6187 * math.sqrt(12 / 8), abs=5e-4)


# code currents

def test_code_currents_must_be_four_that_never_fall(typical):
    params = corner(typical, "tt", {3: (300e6, 0.9)})
    assert list(fll_code_currents(params)) == CURRENTS
    assert with_fll_code(params, 2)["fll"]["icp_a"] == 40e-6
    assert params["fll"]["icp_a"] != 40e-6
    fixed = copy.deepcopy(params)
    fixed["fll"]["icp_codes_a"] = [50e-6] * 4
    assert list(fll_code_currents(fixed)) == [50e-6] * 4
    for garbled, message in (([1e-5, 2e-5, 4e-5], "3 values"), ([1e-5, 2e-5, 4e-5, 8e-5, 9e-5], "needs 4"),
                             ([1e-5, 2e-5, 1.5e-5, 4e-5], "never fall"),
                             ([0.0, 2e-5, 3e-5, 4e-5], "positive"), ("fast", "list of numbers")):
        broken = copy.deepcopy(params)
        broken["fll"]["icp_codes_a"] = garbled
        with pytest.raises(ModelInputError, match=message):
            fll_code_currents(broken)
    del params["fll"]["icp_codes_a"]
    with pytest.raises(ModelInputError, match="icp_codes_a is missing"):
        fll_code_currents(params)
    with pytest.raises(ModelInputError, match="integer 0 to 3"):
        with_fll_code(fixed, 4)


# the table

def test_table_centres_a_lone_corner_in_the_quiet_range(typical):
    print("code 2 gives 0.8; codes 0, 1 and 3 give 0.4, 0.57 and 1.13")
    alone = corner(typical, "a", {3: (kvco_for(0.8, 40e-6), 0.9)})
    result = fll_code_table({"a": {12: alone}})
    assert result["table"][12] == [2] * 8
    (row,) = result["rows"]
    assert row["band"] == 3 and row["searched"] and row["inside"] and row["quiet"]
    assert row["damping"] == pytest.approx(0.8, rel=1e-3)


def test_table_puts_the_searched_corner_first(typical):
    print("corner a needs code 2 or 3, corner b, four times the damping, needs code 0")
    a = corner(typical, "a", {3: (kvco_for(0.8, 40e-6), 0.9)})
    b_band3 = {3: (kvco_for(3.2, 40e-6), 0.5)}
    b_searched = corner(typical, "b", b_band3)
    b_elsewhere = corner(typical, "b", {**b_band3, 5: (kvco_for(0.8, 40e-6), 0.9)})

    # both corners search band 3: the least worst excess over both, code 1 (0.57 and 2.26)
    for order in (("a", "b"), ("b", "a")):
        sets = {name: {12: {"a": a, "b": b_searched}[name]} for name in order}
        result = fll_code_table(sets)
        assert result["table"][12][3] == 1
        assert {row["corner"]: round(row["damping"], 2) for row in result["rows"]} == {"a": 0.57, "b": 2.26}

    # b searches band 5: a's searched band keeps inside the range, code 2 (0.8 and 3.2)
    for order in (("a", "b"), ("b", "a")):
        sets = {name: {12: {"a": a, "b": b_elsewhere}[name]} for name in order}
        result = fll_code_table(sets)
        assert result["table"][12][3] == 2
        band3 = {row["corner"]: row for row in result["rows"] if row["band"] == 3}
        assert band3["a"]["searched"] and not band3["b"]["searched"]
        assert band3["a"]["inside"] and not band3["b"]["inside"]
        assert band3["b"]["damping"] == pytest.approx(3.2, rel=1e-3)
        assert result["table"][12][5] == 2 and result["table"][12][7] == 2


def test_table_fails_without_code_currents(typical):
    params = corner(typical, "a", {3: (kvco_for(0.8, 40e-6), 0.9)})
    del params["fll"]["icp_codes_a"]
    with pytest.raises(ModelInputError, match="icp_codes_a"):
        fll_code_table({"a": {12: params}})


# the model bench's figures

def test_damping_figures_pick_the_band_of_each_end(typical):
    print("band 3 at 0.8 and band 5 at 1.13 with the table's codes, then the other way round")
    low, high = (kvco_for(0.8, 40e-6), 0.9), (kvco_for(1.6, 40e-6), 0.7)
    for lower, higher in ((3, 5), (5, 3)):
        params = corner(typical, "a", {lower: low, higher: high})
        codes = [2] * 8
        codes[higher] = 1
        found = fll_damping_figures(params, codes)
        assert found["fll_damping_min"] == pytest.approx(0.8, rel=1e-3)
        assert found["fll_damping_min_band"] == lower
        assert found["fll_damping_max"] == pytest.approx(1.6 / math.sqrt(2), rel=1e-3)
        assert found["fll_damping_max_band"] == higher
        assert found["fll_damping_bands"] == 2


def test_damping_figures_need_eight_codes(typical):
    params = corner(typical, "a", {3: (kvco_for(0.8, 40e-6), 0.9)})
    for codes in ([2] * 7, [2] * 7 + [4], [2] * 7 + [1.5]):
        with pytest.raises(ModelInputError, match="eight codes"):
            fll_damping_figures(params, codes)


def test_settling_runs_at_the_code_current(typical):
    print("the quiet time changes with the code: 0.4 and 0.8 of damping differ")
    params = corner(typical, "a", {3: (kvco_for(0.8, 40e-6), 0.9)})
    params["ring"]["band"] = 3
    slow = fll_settling(params, 3, periods=3000, fcode=0)["settle_s"]
    quick = fll_settling(params, 3, periods=3000, fcode=2)["settle_s"]
    assert math.isfinite(quick) and quick != slow
    with pytest.raises(ModelInputError, match="integer 0 to 3"):
        fll_settling(params, 3, fcode=7)


# the logic's package and the table file

def test_package_packs_band_seven_in_the_top_bits():
    text = package_text({8: [0] * 8, 12: [1] * 8}, {8: [0, 1, 2, 3, 0, 0, 0, 0], 12: [3] * 8},
                        384, 382, ["tt ratio 8"])
    assert "FCODE_RATIO8 = {2'd0, 2'd0, 2'd0, 2'd0, 2'd3, 2'd2, 2'd1, 2'd0};" in text
    assert "localparam logic [15:0] FCODE_RATIO12" in text


def test_table_file_gives_eight_codes(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(json.dumps({"fcodes": {"8": [0, 1, 2, 3, 3, 2, 1, 0]}}))
    assert fcodes_for(8, path) == [0, 1, 2, 3, 3, 2, 1, 0]
    with pytest.raises(ModelInputError, match="no FLL codes for ratio 12"):
        fcodes_for(12, path)
    path.write_text(json.dumps({"fcodes": {"8": [0, 1, 2, 3, 4, 2, 1, 0]}}))
    with pytest.raises(ModelInputError, match="not eight codes"):
        fcodes_for(8, path)
    with pytest.raises(ModelInputError, match="not found"):
        fcodes_for(8, tmp_path / "none.json")


def test_target_range_is_the_architectures():
    assert FLL_DAMPING_RANGE == (0.7, 1.5)


def test_damping_figures_take_the_lock_point_when_its_tuning_misses(typical):
    print("the lock band's three tuning points lie above the target, so its lock point's Kvco is used")
    kvco = kvco_for(0.8, 40e-6)
    params = corner(typical, "a", {})
    params["ring"].update(band=4, kvco_hz_per_v=kvco,
                          tuning={"4": [[0.70, 601e6], [0.73, 610e6], [0.76, 619e6]]})
    codes = [2] * 8
    found = fll_damping_figures(params, codes)
    assert found["fll_damping_min"] == pytest.approx(0.8, rel=1e-3)
    assert found["fll_damping_max_band"] == 4
    assert found["fll_damping_bands"] == 1
    del params["ring"]["kvco_hz_per_v"]
    with pytest.raises(ModelInputError, match="kvco_hz_per_v"):
        fll_damping_figures(params, codes)


def test_relock_timeout_holds_the_lock_claim():
    print("the table's relock timeout adds the lock monitor's LOCK_CYCLES, read from the RTL")
    text = (Path(__file__).parents[1] / "rtl" / "pll_lock_monitor.sv").read_text()
    found = re.search(r"parameter\s+int\s+LOCK_CYCLES\s*=\s*(\d+)", text)
    assert found and int(found.group(1)) == LOCK_CLAIM_CYCLES
