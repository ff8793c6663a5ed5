"""Strap estimates in lna_coils and Cby's self-resonance."""

import math
import re

import pytest

from conftest import ROOT

AMP = (ROOT / "netlist" / "lna_amp.sp").read_text()
TOP = (ROOT / "netlist" / "lna_top.sp").read_text()
BAND_TOP = 10.6e9


def element(name):
    """Nodes and value of a two-terminal element in lna_coils, strap_scale taken as 1."""
    found = re.search(rf"(?m)^{name} (\S+) (\S+) \{{?([\d.]+)([pn]?)(?:\*strap_scale\}})?", TOP)
    assert found, f"lna_coils has no element {name}"
    scale = {"p": 1e-12, "n": 1e-9, "": 1.0}[found.group(4)]
    return found.group(1), found.group(2), float(found.group(3)) * scale


def mim_farads(name, area_factor=1.0):
    found = re.search(rf"(?m)^{name} (\S+) (\S+) cap_cmim w=([\d.]+)u l=([\d.]+)u", AMP)
    assert found, f"lna_amp has no MIM {name}"
    width, length = float(found.group(3)), float(found.group(4))
    return area_factor * 1.5e-15 * width * length + 0.04e-15 * 2 * (width + length), found.group(1), found.group(2)


# Each estimate sits in the loop whose current it carries

@pytest.mark.parametrize("name, nodes", [
    ("lstrap_e1", {"e1", "e1r"}), ("lstrap_b1", {"lgr", "lgb"}), ("lstrap_e2", {"e2", "e2r"}),
    ("lreturn_cby", {"gby", "gnd"}), ("lreturn_c2", {"gc2", "gnd"}),
])
def test_strap_places(name, nodes):
    first, second, henries = element(name)
    print(f"{name}: {first} to {second}, {henries * 1e12:.1f} pH")
    assert {first, second} == nodes
    assert 0 < henries < 100e-12
    assert f"{name} {first} {second} {{" in TOP and "*strap_scale}" in TOP.split(f"{name} ", 1)[1].split("\n", 1)[0]


def test_cby_plates_reach_its_straps():
    _, top, bottom = mim_farads("xcby")
    assert (top, bottom) == ("cby", "gby")
    assert element("rroute_e2")[:2] == ("e2r", "cby")


# Cby with its emitter strap and ground return resonates above the band, even
# with the MIM at its slow-corner value and every estimate 1.5 times too low

def test_cby_resonance_above_band():
    farads, _, _ = mim_farads("xcby", area_factor=1.1)
    henries = 1.5 * (element("lstrap_e2")[2] + element("lreturn_cby")[2])
    resonance = 1 / (2 * math.pi * math.sqrt(henries * farads))
    print(f"Cby {farads * 1e12:.2f} pF with {henries * 1e12:.1f} pH resonates at {resonance / 1e9:.1f} GHz")
    assert resonance > BAND_TOP
