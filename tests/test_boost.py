# ----------------------------------------------------------------------------
# test_boost.py    tests of the gm-boost loop-gain bench
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from elkhorn import boost, raw
from elkhorn.measure import MeasureError
from rawfiles import write_raw

NETLIST = """* cells
.subckt elkhorn_lnabias VDD VSS VBCG
XCB1 VBCG d2c sky130_fd_pr__cap_mim_m3_1 W=28 L=28
.ends elkhorn_lnabias
.subckt elkhorn_lna VDD VSS RFIN OUTP OUTN
XM1 d1 g1 x VSS sky130_fd_pr__nfet_01v8 W=36 L=0.15
XCB1 g1 d2c sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCB2 g1  d2c sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCC1 x g2 sky130_fd_pr__cap_mim_m3_1 W=28 L=28
.ends elkhorn_lna
"""


def test_break_loop_moves_only_the_lna_boost_capacitors():
    broken = boost.break_loop(NETLIST).splitlines()
    assert "XCB1 g1 d2c_loop sky130_fd_pr__cap_mim_m3_1 W=28 L=28" in broken
    assert "XCB2 g1  d2c_loop sky130_fd_pr__cap_mim_m3_1 W=28 L=28" in broken
    # the bias cell's capacitor and the coupling capacitor stay where they are
    assert "XCB1 VBCG d2c sky130_fd_pr__cap_mim_m3_1 W=28 L=28" in broken
    assert "XCC1 x g2 sky130_fd_pr__cap_mim_m3_1 W=28 L=28" in broken
    source = broken.index("Vloop d2c_loop d2c dc 0 ac 1")
    assert broken[source + 1] == ".ends elkhorn_lna"


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("elkhorn_lna VDD", "elkhorn_lnx VDD"),
    NETLIST.replace("XCB1 g1 d2c", "XCX1 g1 d2c").replace("XCB2 g1  d2c", "XCX2 g1  d2c"),
    NETLIST.replace("XCB2 g1  d2c", "XCB2 g1  vss"),
    NETLIST.replace(".ends elkhorn_lna\n", ""),
])
def test_break_loop_rejects_a_netlist_without_the_loop(netlist):
    with pytest.raises(MeasureError):
        boost.break_loop(netlist)


def loop_raw(path, peak_db=-3.0, peak_hz=20e6):
    freq = np.logspace(3, 10.6, 305)
    # a band-pass loop gain: rises from the AC coupling, falls past its peak
    shape = 1 / (1 + (np.log10(freq / peak_hz) / 0.8) ** 2)
    gain = 10 ** (peak_db / 20) * shape * np.exp(-1j * np.log10(freq / peak_hz))
    return write_raw(path, "AC Analysis", ["frequency", "loop_gain"], [freq + 0j, gain])


def test_loop_figures_known_peak(tmp_path):
    figures = boost.loop_figures(raw.read_one(loop_raw(tmp_path / "l.raw", -3.0, 20e6)))
    assert figures["boost_loop_db"] == pytest.approx(-3.0, abs=0.01)
    assert figures["boost_peak_mhz"] == pytest.approx(20, rel=0.04)
    shape = 1 / (1 + (math.log10(2.2e9 / 20e6) / 0.8) ** 2)
    assert figures["boost_rf_db"] == pytest.approx(-3.0 + 20 * math.log10(shape), abs=0.05)


def test_loop_figures_gain_over_unity(tmp_path):
    figures = boost.loop_figures(raw.read_one(loop_raw(tmp_path / "l.raw", 6.0, 100e6)))
    assert figures["boost_loop_db"] == pytest.approx(6.0, abs=0.01)


def test_loop_figures_rejects_a_short_sweep(tmp_path):
    freq = np.logspace(3, 9, 50)
    path = write_raw(tmp_path / "l.raw", "AC Analysis", ["frequency", "loop_gain"], [freq + 0j, 0.5 + 0j * freq])
    with pytest.raises(MeasureError):
        boost.loop_figures(raw.read_one(path))


def test_loop_figures_rejects_a_missing_vector(tmp_path):
    freq = np.logspace(3, 10.6, 50)
    path = write_raw(tmp_path / "l.raw", "AC Analysis", ["frequency", "v(x)"], [freq + 0j, 0.5 + 0j * freq])
    with pytest.raises(raw.RawError):
        boost.loop_figures(raw.read_one(path))


def test_main_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert boost.main() == 2
