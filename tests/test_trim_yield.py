import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from gerlna import model, trim_yield
from gerlna.trim_yield import Corner, YieldError
from test_model import A0, ideal

CASES = Path(__file__).parent / "cases"


def linear_law(null, slope=0.05):
    """gm2/gm3 = A0 (1 + slope (code - null)) with gm3 fixed."""
    gm3 = ideal().gm3
    return model.CodeLaw(tuple(A0 * gm3 * (1 + slope * (code - null)) for code in range(16)), (gm3,) * 16)


def ideal_corner(null=8.3):
    law = linear_law(null)
    parameters = law.at(ideal(), 8)
    return Corner("tt", parameters, law, parameters, law)


# SPREADS READ

def test_ratio_spread_reads_the_bias_match_row():
    assert trim_yield.ratio_spread(CASES / "biasmatch_values.csv") == (0.0257, 20)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("0.0257", "abc"),
    lambda text: text.replace("tt, sigma/mean of 20 samples", "tt sample 3"),
    lambda text: text.replace("20 samples", "5 samples"),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: text.splitlines()[0] + "\n",
])
def test_ratio_spread_refuses_a_garbled_run(tmp_path, garble):
    path = tmp_path / "values.csv"
    path.write_text(garble((CASES / "biasmatch_values.csv").read_text()))
    with pytest.raises(YieldError):
        trim_yield.ratio_spread(path)


def test_ratio_spread_refuses_a_missing_run(tmp_path):
    with pytest.raises(YieldError, match="missing"):
        trim_yield.ratio_spread(tmp_path / "values.csv")


def test_null_spread_by_hand():
    # Nulls one code either side of 8 on a 5%-a-code law need ratio errors of 1/0.95 - 1 and 1/1.05 - 1
    sigma, mean = trim_yield.null_spread(ideal_corner(8.0), [7.0] * 5 + [9.0] * 5)
    assert mean == pytest.approx((0.0526316 - 0.0476190) / 2, abs=1e-6)
    assert sigma == pytest.approx(0.050125 * math.sqrt(10 / 9), rel=1e-4)


def test_null_spread_needs_ten_samples():
    with pytest.raises(YieldError, match="fewer than 10"):
        trim_yield.null_spread(ideal_corner(), [8.0] * 9)


def test_null_spread_refuses_a_null_off_the_codes():
    with pytest.raises(YieldError, match="outside"):
        trim_yield.null_spread(ideal_corner(), [8.0] * 10 + [15.5])


# INSTANCES

def test_instance_at_no_mismatch():
    # Code 8 is 0.3 of a 5% step below the null: a ratio error of -1.5%, so 36.5 dB
    item = trim_yield.instance(ideal_corner(8.3), 0.0)
    assert (item.code, item.out_of_range) == (8, False)
    assert item.rejection_db == pytest.approx(-20 * math.log10(0.015), abs=1e-6)
    assert item.passed


def test_instance_whose_null_leaves_the_range_fails():
    # Twice the ratio puts the null 10 codes below 8.3
    item = trim_yield.instance(ideal_corner(8.3), 1.0)
    assert item.out_of_range and item.code == 0 and not item.passed


def test_instance_with_the_code_one_step_off_fails_on_rejection():
    corner = ideal_corner(8.0)
    held = dataclasses.replace(corner, held_law=linear_law(8.0 - 1 / 0.05 * 0.12))
    item = trim_yield.instance(held, 0.0)
    assert item.rejection_db < trim_yield.REJECTION_MIN and not item.passed


def test_draw_repeats_with_its_seed_and_adds_both_parts():
    first = trim_yield.draw(20000, 0.02, 0.015, seed=3)
    assert np.array_equal(first, trim_yield.draw(20000, 0.02, 0.015, seed=3))
    assert np.std(first) == pytest.approx(0.025, rel=0.03)


def test_a_record_without_its_law_is_refused():
    record = {"corner": "tt", "production": {"parameters": ideal().as_mapping(), "code": 8}, "held": {},
              "figures": {}}
    with pytest.raises(YieldError, match="lacks"):
        Corner.from_record(record)


def test_runs_commit_reads_the_commit_file(tmp_path):
    (tmp_path / "commit").write_text("9f16e3b\n")
    assert trim_yield.runs_commit(tmp_path) == "9f16e3b"
    (tmp_path / "commit").write_text("9f16e3b-dirty\n")
    assert trim_yield.runs_commit(tmp_path) == "9f16e3b with uncommitted changes"


@pytest.mark.parametrize("text", [None, "", "not a commit\n", "9f16e3b extra\n"])
def test_runs_commit_refuses_a_missing_or_garbled_file(tmp_path, text):
    if text is not None:
        (tmp_path / "commit").write_text(text)
    with pytest.raises(YieldError):
        trim_yield.runs_commit(tmp_path)
