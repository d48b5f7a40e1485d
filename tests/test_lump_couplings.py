import pytest

from conftest import CASES
from scripts.lump_couplings import lump, value_of


def capacitors(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            key = tuple(sorted(fields[1:3]))
            found[key] = found.get(key, 0.0) + value_of(fields[3])
    return found


def test_only_nets_that_no_device_joins_are_split():
    text, split, total = lump((CASES / "lump_small.spice").read_text(), "VSS")
    found = capacitors(text)
    assert split == 2
    assert total == pytest.approx(3.5e-15)
    assert found[("A", "B")] == pytest.approx(2e-15)
    assert ("A", "C") not in found and ("B", "C") not in found
    assert found[("A", "VSS")] == pytest.approx(3e-15)
    assert found[("B", "VSS")] == pytest.approx(0.5e-15)
    assert found[("C", "VSS")] == pytest.approx(1e-15 + 3.5e-15)


def test_total_capacitance_of_every_net_is_kept():
    source = (CASES / "lump_small.spice").read_text()
    text, _, _ = lump(source, "VSS")
    for net in "ABC":
        before = sum(value for pair, value in capacitors(source).items() if net in pair)
        after = sum(value for pair, value in capacitors(text).items() if net in pair)
        assert after == pytest.approx(before)


def test_netlist_without_ends_fails():
    with pytest.raises(ValueError):
        lump((CASES / "lump_no_ends.spice").read_text(), "VSS")


def test_values_with_and_without_suffix():
    assert value_of("1.171e-17") == pytest.approx(1.171e-17)
    assert value_of("2f") == pytest.approx(2e-15)
    assert value_of("3.5pF") == pytest.approx(3.5e-12)
    with pytest.raises(ValueError):
        value_of("{cwire}")
