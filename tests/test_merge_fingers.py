import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("merge_fingers", os.path.join(ROOT, "scripts", "merge_fingers.py"))
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def case():
    with open(os.path.join(ROOT, "tests", "cases", "fingers.spice")) as handle:
        return handle.read()


def instances(text):
    return {fields[0]: fields for fields in (line.split() for line in text.splitlines()) if fields}


def params(fields):
    return {key: merge_fingers.number(value) if key != "ng" else int(value)
            for key, value in (item.split("=") for item in fields[6:]) if key != "pre_layout"}


def test_fingers_merge_with_areas_summed_by_side():
    text, before, after = merge_fingers.merge(case())
    assert (before, after) == (5, 3)
    merged = instances(text)["XM0"]
    assert merged[1:6] == ["c0p", "CB", "c0n", "VSS", "sg13_lv_nmos"]
    p = params(merged)
    assert p["ng"] == 3 and p["w"] == pytest.approx(6e-6) and p["l"] == pytest.approx(0.13e-6)
    # X1 is turned round, so its source area belongs to c0p
    assert p["ad"] == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert p["as"] == pytest.approx((0.68 + 0.38 + 0.38) * 1e-12)
    assert p["pd"] == pytest.approx((2.38 + 2.38 + 2.38) * 1e-6)
    assert p["ps"] == pytest.approx((4.68 + 2.38 + 2.38) * 1e-6)


def test_other_lengths_and_lines_stay_apart():
    text, _, _ = merge_fingers.merge(case())
    merged = instances(text)
    assert params(merged["XM1"])["l"] == pytest.approx(0.5e-6) and params(merged["XM1"])["ng"] == 1
    assert merged["XM2"][5] == "sg13_lv_pmos"
    assert "X5" in merged and "Cw0" in merged and ".ends" in merged


def test_multiplier_or_garbled_size_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(case().replace("w=2u l=0.5u", "w=2u l=0.5u m=2"))
    with pytest.raises(ValueError):
        merge_fingers.merge(case().replace("ad=0.38p pd=2.38u as=0.68p", "ad=0.38x pd=2.38u as=0.68p"))
    with pytest.raises(KeyError):
        merge_fingers.merge(case().replace("w=2u l=0.5u", "w=2u"))


def test_finger_width_is_kept_as_w_over_ng():
    drawn = {"XM0": 2e-6, "XM1": 2e-6, "XM2": 0.5e-6}
    text, _, _ = merge_fingers.merge(case())
    merged = instances(text)
    for name, width in drawn.items():
        p = params(merged[name])
        assert p["w"] / p["ng"] == pytest.approx(width, rel=1e-6)


def test_single_finger_keeps_its_own_sizes():
    text, _, _ = merge_fingers.merge(case())
    p = params(instances(text)["XM1"])
    assert p["w"] == pytest.approx(2e-6)
    assert (p["ad"], p["as"]) == (pytest.approx(0.38e-12), pytest.approx(0.38e-12))
    assert (p["pd"], p["ps"]) == (pytest.approx(2.38e-6), pytest.approx(2.38e-6))


def unequal_case():
    with open(os.path.join(ROOT, "tests", "cases", "fingers_unequal.spice")) as handle:
        return handle.read()


def test_fingers_of_unequal_width_stay_apart_or_fail():
    try:
        text, _, after = merge_fingers.merge(unequal_case())
    except ValueError:
        return
    assert after == 2
    widths = sorted(params(fields)["w"] / params(fields)["ng"] for fields in instances(text).values()
                    if fields[0].startswith("XM"))
    assert widths == [pytest.approx(1e-6), pytest.approx(2e-6)]
