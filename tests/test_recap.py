# ==============================================================================
# test_recap.py   named netlists under the corrected rules
# ==============================================================================

from pathlib import Path

import pytest

from presco import recap
from presco.wave import InputError

CASES = Path(__file__).resolve().parent / "cases" / "recap"


def read(name):
    return (CASES / name).read_text()


def caps(text):
    return {tuple(sorted((a, b))): f for a, b, f in recap.elements(text, "out")[1]}


def test_named_caps_from_the_new_rules():
    text, pairs = recap.recap(read("kit_flat.spice"), read("named.spice"),
                              read("new_flat.spice"), "case")
    got = caps(text)
    assert got.keys() == {("A", "B"), ("A", "VSS"), ("B", "W"), ("R", "VSS")}
    assert got[("A", "VSS")] == pytest.approx(0.75134e-15, rel=1e-5)
    assert got[("B", "W")] == pytest.approx(0.250268e-15, rel=1e-5)
    assert got[("A", "B")] == pytest.approx(0.1e-15, rel=1e-5)
    # R touches no device: named from its capacitance to VSS
    assert got[("R", "VSS")] == pytest.approx(3e-15, rel=1e-5)
    # the devices and the subcircuit line are the named netlist's
    assert ".subckt presco_pair A B VSS W R" in text
    assert text.count("pre_layout=0") == 2
    assert text.rstrip().endswith(".ends presco_pair")


def test_removed_is_the_gate_area():
    kit = recap.elements(read("kit_flat.spice"), "kit")
    new = recap.elements(read("new_flat.spice"), "new")
    removed, expected = recap.moved(kit[1], new[1], kit[0], "case")
    # 10u x 2u and 4u x 1u at 87.433 aF/um2
    assert expected == pytest.approx(24 * 87.433e-18)
    assert removed == pytest.approx(expected, rel=1e-5)


def test_other_capacitance_moved_fails():
    with pytest.raises(InputError, match="label0x-label2x moved by -0.0500 fF"):
        recap.recap(read("kit_flat.spice"), read("named.spice"), read("moved_flat.spice"), "case")


def test_gate_area_still_there_fails():
    with pytest.raises(InputError, match="label0x-label1x moved by 0.0000 fF, its gate area "
                                         "gives 1.7487 fF"):
        recap.recap(read("kit_flat.spice"), read("named.spice"), read("kit_flat.spice"), "case")


def test_device_that_differs_fails():
    with pytest.raises(InputError, match="device X1 is"):
        recap.recap(read("kit_flat.spice"), read("named_other_device.spice"),
                    read("new_flat.spice"), "case")


def test_garbled_value_fails():
    with pytest.raises(InputError, match="bad value 'lots'"):
        recap.elements(read("garbled_flat.spice"), "case")


def test_values():
    assert recap.value("2.5f", "v") == pytest.approx(2.5e-15)
    assert recap.value("6.13234e-14", "v") == pytest.approx(6.13234e-14)
    assert recap.value("10u", "v") == pytest.approx(1e-5)
