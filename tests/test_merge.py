"""Known-answer tests of the merge of parallel extracted device pieces."""
import pytest

from layout import merge

NETLIST = """* test core
.subckt core a b g s vdd vss
X1 a g s vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.13u
X2 s g a vss sg13_lv_nmos ad=0.3p pd=2u as=0.85p ps=5.68u w=2.5u l=0.13u
X3 a g s vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=5u l=0.13u
X4 a vdd vss rppd l=30.5u w=0.5u b=0
X5 vdd a vss rppd l=30.5u w=0.5u b=0
X6 a b cap_cmim l=10u w=10u
X7 a b cap_cmim l=10u w=10u
Cw1 a b 1.5e-16
.ends core
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_junctions_summed():
    text, pieces, count = merge.merge(NETLIST)
    lines = instances(text)
    assert (pieces, count) == (5, 3)
    first = lines["X1"].split()
    assert first[1:6] == ["a", "g", "s", "vss", "sg13_lv_nmos"]
    assert "m=2" in first
    params = dict(word.split("=") for word in first if "=" in word)
    # X2 is drawn the other way round, so its source side adds to X1's drain side
    assert float(params["ad"]) == pytest.approx((0.85e-12 + 0.85e-12) / 2)
    assert float(params["as"]) == pytest.approx((0.475e-12 + 0.3e-12) / 2)
    assert float(params["pd"]) == pytest.approx((5.68e-6 + 5.68e-6) / 2)
    assert float(params["ps"]) == pytest.approx((2.88e-6 + 2e-6) / 2)
    assert "X2" not in lines


def test_other_sizes_and_capacitors_stay_apart():
    text, _, _ = merge.merge(NETLIST)
    lines = instances(text)
    assert "m=" not in lines["X3"]
    assert "X6" in lines and "X7" in lines
    assert "Cw1 a b 1.5e-16" in text
    assert "m=2" in lines["X4"] and "X5" not in lines


def test_numbers_with_suffixes():
    assert merge.number("0.475p") == pytest.approx(4.75e-13)
    assert merge.number("0.37904m") == pytest.approx(3.7904e-4)
    assert merge.number("2MEG") == pytest.approx(2e6)
    with pytest.raises(merge.MergeError):
        merge.number("1.2.3u")


@pytest.mark.parametrize("bad", [
    "X9 a g s vss sg13_lv_nmos ad=0.3p pd=2u as=0.85p ps=5.68u w=2.5u l=0.13u m=2",
    "X9 a g s sg13_lv_nmos w=2.5u l=0.13u",
    "X9 a g s vss sg13_lv_nmos ad=0.3x w=2.5u l=0.13u",
])
def test_garbled_instances_fail(bad):
    with pytest.raises(merge.MergeError):
        merge.merge(NETLIST.replace(".ends core", bad + "\n.ends core"))
