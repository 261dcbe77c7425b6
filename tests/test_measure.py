# ----------------------------------------------------------------------------
# test_measure.py    tests of the measurement scripts
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elkhorn import post, raw
from elkhorn.measure import (MeasureError, available_dbm, compression_point, open_volts, resonance, rlc_fit, tone,
                             worst)
from rawfiles import write_raw

CASES = Path(__file__).parent / "cases"


def rlc_response(freq, centre, width, peak=3.0):
    quality = centre / width
    return peak / np.sqrt(1 + quality ** 2 * (freq / centre - centre / freq) ** 2)


# ----------------------------------------------------------------------------
# resonance and fit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("centre, width", [(200e6, 50e6), (150e6, 50e6), (173e6, 41e6)])
def test_resonance_recovers_rlc(centre, width):
    freq = np.linspace(50e6, 400e6, 351)
    found_centre, found_width, top = resonance(freq, rlc_response(freq, centre, width))
    assert found_centre == pytest.approx(centre, rel=2e-3)
    assert found_width == pytest.approx(width, rel=5e-3)
    assert top == pytest.approx(3.0, rel=1e-3)


def test_resonance_needs_both_edges():
    freq = np.linspace(180e6, 400e6, 221)
    with pytest.raises(MeasureError):
        resonance(freq, rlc_response(freq, 200e6, 50e6))


def test_resonance_rejects_peak_at_edge():
    freq = np.linspace(200e6, 400e6, 201)
    with pytest.raises(MeasureError):
        resonance(freq, rlc_response(freq, 150e6, 50e6))


@pytest.mark.parametrize("centre, width", [(200e6, 50e6), (150e6, 60e6), (190e6, 40e6)])
def test_rlc_fit_through_three_tones(centre, width):
    freq = np.array([175e6, 200e6, 225e6])
    found_centre, found_width, peak = rlc_fit(freq, rlc_response(freq, centre, width))
    assert found_centre == pytest.approx(centre, rel=1e-9)
    assert found_width == pytest.approx(width, rel=1e-9)
    assert peak == pytest.approx(3.0, rel=1e-9)


def test_rlc_fit_rejects_a_dip():
    with pytest.raises(MeasureError):
        rlc_fit([175e6, 200e6, 225e6], [2.0, 1.0, 2.0])


# ----------------------------------------------------------------------------
# tones
# ----------------------------------------------------------------------------
def test_tone_amplitude_and_phase():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.25 * np.sin(2 * math.pi * 200e6 * time + 0.3) + 0.7 * np.sin(2 * math.pi * 2.2e9 * time) + 0.1
    amplitude, phase = tone(time, value, 200e6, 40e-9, 120e-9)
    assert amplitude == pytest.approx(0.25, rel=2e-3)
    assert phase == pytest.approx(0.3 - math.pi / 2, abs=5e-3)
    assert tone(time, value, 2.2e9, 40e-9, 120e-9)[0] == pytest.approx(0.7, rel=5e-3)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * math.pi * 200e6 * time), 200e6, 40e-9, 101e-9)


def test_tone_window_inside_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * math.pi * 200e6 * time), 200e6, 40e-9, 120e-9)


def test_available_power_round_trip():
    assert available_dbm(open_volts(-14)) == pytest.approx(-14)
    # 0 dBm from 100 ohm: 0.632 V rms open circuit
    assert open_volts(0) == pytest.approx(math.sqrt(2) * 0.6325, rel=1e-3)


# ----------------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------------
def cubic_gain_db(power_dbm, p1db_dbm, gain_db=10.0):
    """Gain of y = a x - b x^3 whose input 1-dB point is p1db_dbm."""
    amplitude = np.sqrt(10 ** (np.asarray(power_dbm) / 10))
    knee = math.sqrt(10 ** (p1db_dbm / 10))
    drop = 1 - 10 ** (-1 / 20)
    return gain_db + 20 * np.log10(1 - drop * (amplitude / knee) ** 2)


def test_compression_from_small_signal_gain():
    levels = np.arange(-17, -7)
    gains = cubic_gain_db(levels, -16.0)
    reference = float(cubic_gain_db(-40, -16.0))
    point, reached = compression_point(levels, gains, reference)
    assert reached
    assert point == pytest.approx(-16.0, abs=0.1)


def test_compression_reference_at_lowest_step_would_mislead():
    # measured from the -17 dBm gain, the same curve seems to compress 2 dB later
    levels = np.arange(-17, -7)
    gains = cubic_gain_db(levels, -16.0)
    point, _ = compression_point(levels, gains, float(gains[0]))
    assert point > -14.5


def test_compression_not_reached_gives_top_level():
    levels = np.arange(-17, -7)
    point, reached = compression_point(levels, cubic_gain_db(levels, 0.0), float(cubic_gain_db(-40, 0.0)))
    assert not reached and point == -8


def test_compression_rejects_falling_levels():
    with pytest.raises(MeasureError):
        compression_point([-10, -12], [10, 9], 10)


# ----------------------------------------------------------------------------
# worst of several
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_either_order(values):
    assert worst(values, "min") == 3.0
    assert worst(values, "max") == 7.0


@pytest.mark.parametrize("bad", [[], [1.0, float("nan")], [1.0, "x"]])
def test_worst_rejects_bad_input(bad):
    with pytest.raises(MeasureError):
        worst(bad, "min")


# ----------------------------------------------------------------------------
# raw files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    freq = np.linspace(50e6, 400e6, 11)
    gain = rlc_response(freq, 200e6, 50e6) * np.exp(1j * 0.1)
    path = write_raw(tmp_path / "ac.raw", "AC Analysis", ["frequency", "v(ifp)"], [freq + 0j, gain], binary)
    plot = raw.read_one(path)
    assert np.allclose(plot["frequency"].real, freq)
    assert np.allclose(plot["v(ifp)"], gain)


def test_raw_missing(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "none.raw")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_truncated(tmp_path, binary):
    time = np.linspace(0, 1e-9, 50)
    path = write_raw(tmp_path / "t.raw", "Transient Analysis", ["time", "v(a)"], [time, np.sin(time)], binary)
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_garbled(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write_raw(tmp_path / "g.raw", "Transient Analysis", ["time", "v(a)"], [time, time], binary=False)
    path.write_text(path.read_text().replace("\t1.000000000000e-09", "\t1.0x0e-09"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_not_a_raw_file(tmp_path):
    path = tmp_path / "x.raw"
    path.write_text("this is not\na raw file\n")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_from_ngspice(tmp_path):
    deck = (CASES / "rlc_ac.sp").read_text()
    (tmp_path / "rlc_ac.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "rlc_ac.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout
    plot = raw.read_one(tmp_path / "rlc_ac.raw")
    centre, width, _ = resonance(plot["frequency"].real, np.abs(plot["v(out)"]))
    # 40 nH, 15.83 pF, 201 ohm: 200 MHz and 50 MHz
    assert centre == pytest.approx(200e6, rel=5e-3)
    assert width == pytest.approx(50e6, rel=1e-2)


# ----------------------------------------------------------------------------
# bench post-processing
# ----------------------------------------------------------------------------
def test_post_ac_fails_on_missing_raw(tmp_path, capsys):
    assert post.main(["post", "ac", str(tmp_path)]) == 1


def test_post_ac_figures(tmp_path, capsys):
    freq = np.linspace(50e6, 400e6, 351)
    for setting, centre, width in (("a", 200e6, 50e6), ("b", 150e6, 45e6), ("c", 250e6, 55e6)):
        out = rlc_response(freq, centre, width)
        write_raw(tmp_path / f"ac_{setting}.raw", "AC Analysis", ["frequency", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"],
                  [freq + 0j, out / 2 + 0j, -out / 2 + 0j, 0.5 + 0j * freq, -0.5 + 0j * freq])
    assert post.main(["post", "ac", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["centre_a_mhz"]) == pytest.approx(200, rel=2e-3)
    assert float(printed["centre_b_mhz"]) == pytest.approx(150, rel=2e-3)
    assert float(printed["centre_c_mhz"]) == pytest.approx(250, rel=2e-3)
    assert float(printed["bw_b_mhz"]) == pytest.approx(45, rel=5e-3)
    assert float(printed["bw_c_mhz"]) == pytest.approx(55, rel=5e-3)
    assert float(printed["bw_match_pct"]) == pytest.approx(100 * 5 / 47.5, rel=1e-2)
    assert float(printed["bw_match3_pct"]) == pytest.approx(100 * 10 / 50, rel=1e-2)


def test_post_conv_figures(tmp_path, capsys):
    time = np.arange(0, 121e-9, 2e-12)
    for setting, centre, peak in (("a", 200e6, 2.0), ("b", 150e6, 2.0), ("c", 250e6, 3.0)):
        tones = post.SETTING_TONES_HZ[setting]
        rf = sum(np.sin(2 * math.pi * hz * time) for hz in tones) * 0.01
        out = np.zeros_like(time)
        for hz in tones:
            gain = rlc_response(np.array(hz - post.LO_HZ), centre, 50e6, peak=peak)
            out += 0.01 * gain * np.sin(2 * math.pi * (hz - post.LO_HZ) * time)
        write_raw(tmp_path / f"conv_{setting}.raw", "Transient Analysis", ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"],
                  [time, out / 2, -out / 2, rf / 2, -rf / 2])
    assert post.main(["post", "conv", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["cg_a_db"]) == pytest.approx(20 * math.log10(2.0), abs=0.05)
    assert float(printed["cg_c_db"]) == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert float(printed["centre_b_mhz"]) == pytest.approx(150, rel=1e-2)
    assert float(printed["centre_c_mhz"]) == pytest.approx(250, rel=1e-2)
    assert float(printed["bw_a_mhz"]) == pytest.approx(50, rel=2e-2)
    assert float(printed["bw_c_mhz"]) == pytest.approx(50, rel=2e-2)


def main_raw(tmp_path, codes, gain_low_in_c=True):
    time = np.arange(0, 1861e-9, 5e-12)
    rf = 0.01 * sum(np.sin(2 * math.pi * post.RF_HZ[setting] * time) for setting in post.SETTINGS)
    out = 0.03 * np.sin(2 * math.pi * 200e6 * time) + 0.012 * np.sin(2 * math.pi * 150e6 * time) \
        + 0.02 * np.sin(2 * math.pi * 250e6 * time)
    names, vectors = ["time", "v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", "v(vdd)"], [time, out / 2, -out / 2, rf / 2, -rf / 2, 1.8 + 0 * time]
    setting = np.where(time > 1700e-9, 2, np.where(time > 1400e-9, 1, 0))
    for bank, bits in (("c", 6), ("r", 5)):
        for bit in range(bits):
            index = 0 if bank == "c" else 1
            held = np.array([codes[key][index] >> bit & 1 for key in ("a", "b", "c")])
            names.append(f"v({bank}{bit})")
            vectors.append((held[setting] * 1.8).astype(float))
    names.append("v(gain_low)")
    vectors.append(((setting == 2) == gain_low_in_c) * 1.8 * np.ones_like(time))
    return write_raw(tmp_path / "main.raw", "Transient Analysis", names, vectors)


CODES = ".param code_c_a = 30  code_r_a = 7\n.param code_c_b = 55  code_r_b = 15\n.param code_c_c = 14  code_r_c = 2\n"


def test_post_main_margin(tmp_path, capsys):
    codes_file = tmp_path / "codes.spice"
    codes_file.write_text(CODES)
    main_raw(tmp_path, {"a": (30, 7), "b": (55, 15), "c": (14, 2)})
    post.main_bench(tmp_path, codes_file)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    # A: 30 mV over 10 mV is 9.54 dB, 4.54 dB over 5; B: 12 mV is 1.58 dB over 0;
    # C: 20 mV is 6.02 dB, 1.02 dB over 5
    assert float(printed["cg_a_db"]) == pytest.approx(9.54, abs=0.02)
    assert float(printed["cg_b_db"]) == pytest.approx(1.58, abs=0.02)
    assert float(printed["cg_c_db"]) == pytest.approx(6.02, abs=0.02)
    assert float(printed["margin_db"]) == pytest.approx(1.02, abs=0.02)


def test_post_main_fails_on_wrong_codes(tmp_path):
    codes_file = tmp_path / "codes.spice"
    codes_file.write_text(CODES)
    main_raw(tmp_path, {"a": (0, 0), "b": (0, 0), "c": (0, 0)})
    with pytest.raises(MeasureError):
        post.main_bench(tmp_path, codes_file)


def test_post_main_fails_on_gain_low_outside_c(tmp_path):
    codes_file = tmp_path / "codes.spice"
    codes_file.write_text(CODES)
    main_raw(tmp_path, {"a": (30, 7), "b": (55, 15), "c": (14, 2)}, gain_low_in_c=False)
    with pytest.raises(MeasureError, match="GAIN_LOW"):
        post.main_bench(tmp_path, codes_file)


def test_post_main_fails_without_setting_c(tmp_path):
    codes_file = tmp_path / "codes.spice"
    codes_file.write_text(".param code_c_a = 30  code_r_a = 7\n.param code_c_b = 55  code_r_b = 15\n")
    main_raw(tmp_path, {"a": (30, 7), "b": (55, 15), "c": (14, 2)})
    with pytest.raises(MeasureError, match="setting C"):
        post.main_bench(tmp_path, codes_file)


def deck_staircase(name):
    """The amp source's PWL points (s, V) and the transients' stop times of a bench deck."""
    text = (CASES.parent.parent / "benches" / f"{name}.sp").read_text()
    body = re.search(r"^Vamp\s+amp\s+0\s+pwl\(((?:.|\n)*?)\)", text, re.M)[1].replace("+", " ")
    values = [float(word[:-1]) * {"n": 1e-9, "m": 1e-3}[word[-1]] for word in body.split()]
    stops = {float(stop) * 1e-9 for stop in re.findall(r"^tran\s+\S+\s+(\d+)n", text, re.M)}
    return np.array(values[0::2]), np.array(values[1::2]), stops


@pytest.mark.parametrize("name, levels, windows, source_ohms, share", [
    ("p1db", post.P1DB_LEVELS_DBM, post.P1DB_WINDOWS, 100, 0.5),
    ("chain_p1db", post.CHAIN_P1DB_LEVELS_DBM, post.CHAIN_P1DB_WINDOWS, 50, 1.0)])
def test_staircase_deck_matches_windows(name, levels, windows, source_ohms, share):
    times, amplitudes, stops = deck_staircase(name)
    assert len(stops) == 1 and max(stop for _, stop in windows) <= stops.pop() + 1e-15
    for level, (start, stop) in zip(levels, windows):
        held = np.interp([start, stop], times, amplitudes)
        assert held == pytest.approx([share * open_volts(level, source_ohms)] * 2, rel=1e-4)


def chain_p1db_raw(path, rf_hz, lna_knee_dbm=None, mixer_knee_dbm=None):
    """A staircase at the RFIN pin, the LNA's 22 dB into the mixer's pins and
    30 dB of conversion, either stage compressing as a cubic."""
    stop = 110e-9 + 70e-9 * (len(post.CHAIN_P1DB_LEVELS_DBM) - 1)
    time = np.arange(0, stop + 1e-15, 5e-12)
    step = np.clip(np.floor((time - 110e-9) / 70e-9).astype(int) + 1, 0, len(post.CHAIN_P1DB_LEVELS_DBM) - 1)
    # matched: half the open-circuit voltage reaches the pin
    pin = np.array([open_volts(level, 50) / 2 for level in post.CHAIN_P1DB_LEVELS_DBM])[step]

    def squeeze(amplitude, knee_dbm):
        if knee_dbm is None:
            return amplitude
        return amplitude * (1 - (1 - 10 ** (-1 / 20)) * (amplitude / (open_volts(knee_dbm, 50) / 2)) ** 2)

    mixer = 12.59 * squeeze(pin, lna_knee_dbm)
    out = 31.6 * squeeze(mixer / 12.59, mixer_knee_dbm)
    rf = np.sin(2 * math.pi * rf_hz * time)
    tank = np.sin(2 * math.pi * (rf_hz - post.LO_HZ) * time)
    write_raw(path, "Transient Analysis", ["time", "v(ifp)", "v(ifn)", "v(rfin)", "v(xdut.rfp)", "v(xdut.rfn)"],
              [time, out * tank / 2, -out * tank / 2, pin * rf, mixer * rf / 2, -mixer * rf / 2])


def test_post_chain_p1db_figures(tmp_path, capsys):
    # A: the mixer compresses at -27 dBm; B: the LNA at -24 dBm; C: neither
    chain_p1db_raw(tmp_path / "chain_p1db_a.raw", post.RF_HZ["a"], mixer_knee_dbm=-27)
    chain_p1db_raw(tmp_path / "chain_p1db_b.raw", post.RF_HZ["b"], lna_knee_dbm=-24)
    chain_p1db_raw(tmp_path / "chain_p1db_c.raw", post.RF_HZ["c"])
    assert post.main(["post", "chain_p1db", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    notes = [line for line in lines if line.startswith("note:")]
    printed = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
    # 2 dB steps read a cubic's point about 0.14 dB early
    assert float(printed["chain_p1db_a_dbm"]) == pytest.approx(-27, abs=0.2)
    assert float(printed["chain_p1db_b_dbm"]) == pytest.approx(-24, abs=0.2)
    assert float(printed["chain_p1db_c_dbm"]) == -18
    assert len(notes) == 1 and "setting C" in notes[0]
    assert float(printed["chain_p1db_dbm"]) == float(printed["chain_p1db_a_dbm"])
    for setting in post.SETTINGS:
        assert float(printed[f"small_gain_{setting}_db"]) == pytest.approx(20 * math.log10(31.6), abs=0.02)
    # a linear LNA puts 22 dB over the pin's level on the mixer's pins
    point = float(printed["chain_p1db_a_dbm"])
    assert float(printed["mixer_swing_a_v"]) == pytest.approx(12.59 * open_volts(point, 50) / 2, rel=2e-3)
    assert float(printed["lna_drop_a_db"]) == pytest.approx(0, abs=0.01)
    assert float(printed["lna_drop_b_db"]) == pytest.approx(1, abs=0.1)
    assert float(printed["lna_drop_db"]) == float(printed["lna_drop_b_db"])


def lo_rfin_raw(path, leak_volts, lo_volts=0.85):
    time = np.arange(0, 200e-9 + 1e-15, 5e-12)
    phase = 2 * math.pi * post.LO_HZ * time
    # the LO's second harmonic and a small offset beside the leak
    pin = leak_volts * np.sin(phase + 0.3) + 1e-4 * np.sin(2 * phase) + 2e-6
    return write_raw(path, "Transient Analysis", ["time", "v(rfin)", "v(lop)", "v(lon)"],
                     [time, pin, lo_volts / 2 * np.sin(phase), -lo_volts / 2 * np.sin(phase)])


def test_post_lo_rfin_power(tmp_path, capsys):
    # 1 mV peak into 50 ohm is 10 nW, -50 dBm
    lo_rfin_raw(tmp_path / "lo_rfin.raw", 1e-3)
    assert post.main(["post", "lo_rfin", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["lo_at_rfin_dbm"]) == pytest.approx(-50, abs=0.05)


def test_post_lo_rfin_fails_on_missing_raw(tmp_path):
    assert post.main(["post", "lo_rfin", str(tmp_path)]) == 1


def test_post_lo_rfin_fails_on_cut_raw(tmp_path):
    path = lo_rfin_raw(tmp_path / "lo_rfin.raw", 1e-3)
    path.write_bytes(path.read_bytes()[:-1000])
    assert post.main(["post", "lo_rfin", str(tmp_path)]) == 1


def test_post_lo_rfin_fails_without_lo(tmp_path):
    lo_rfin_raw(tmp_path / "lo_rfin.raw", 1e-3, lo_volts=0)
    assert post.main(["post", "lo_rfin", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# LNA noise split
# ----------------------------------------------------------------------------
NOISE_SOURCE = 1.0e-9


def noise_plot(path, generators, total=None):
    """A .noise summary plot whose generators give output noise densities
    in V/sqrt(Hz); the total is their root sum of squares unless given."""
    names, values = ["frequency"], [np.array([2.2e9])]
    powers = 0.0
    for name, density in generators.items():
        names.append(name)
        values.append(np.array([density]))
        if not name.endswith(("_thermal", "_1overf", ".id", ".1overf", ".rd")):
            powers += density ** 2
    names.append("onoise_spectrum")
    values.append(np.array([math.sqrt(powers) if total is None else total]))
    names.append("inoise_spectrum")
    values.append(np.array([1.0]))
    return write_raw(path, "Noise Spectral Density Curves", names, values)


def lna_generators(cs_share=0.64):
    mosfet = "msky130_fd_pr__nfet_01v8"
    return {
        "onoise_rsrc": NOISE_SOURCE,
        "onoise_rsrc_thermal": NOISE_SOURCE,
        f"onoise.m.xdut.xlna.xm2.{mosfet}": math.sqrt(cs_share) * NOISE_SOURCE,
        f"onoise.m.xdut.xlna.xm2.{mosfet}.id": 0.7e-9,
        f"onoise.m.xdut.xlna.xm2.{mosfet}.1overf": 0.3e-9,
        f"onoise.m.xdut.xlna.xm1.{mosfet}": 0.2e-9,
        "onoise_r.xdut.xlna.xr1.rbody": 0.3e-9,
        "onoise_r.xdut.xlna.xr1.rbody_thermal": 0.3e-9,
        "onoise_r.xdut.xlna.xr1.rhead": 0.1e-9,
        "onoise_r.xdut.xlna.xrsink.rbody": 0.35e-9,
        f"onoise.m.xdut.xlna.xbias.xm1r.{mosfet}": 0.05e-9,
        "onoise_r.xdut.xmixer.xln.rser": 0.04e-9,
        f"onoise.m.xdut.xmixer.xmacro.xcore_x5.{mosfet}": 0.03e-9,
        "onoise_rlop": 0.02e-9,
    }


def test_noise_split_known_shares(tmp_path):
    split = post.noise_split(raw.read_one(noise_plot(tmp_path / "n.raw", lna_generators())))
    assert split["cs"] == pytest.approx(0.64, rel=1e-6)
    assert split["cg"] == pytest.approx(0.04 + 0.09 + 0.01, rel=1e-6)
    assert split["sink"] == pytest.approx(0.1225, rel=1e-6)
    assert split["bias"] == pytest.approx(0.0025, rel=1e-6)
    assert split["mixer"] == pytest.approx(0.0016 + 0.0009 + 0.0004, rel=1e-6)
    assert split["pair"] == 0 and split["cascode"] == 0


def test_noise_split_doubled_source_halves_shares(tmp_path):
    generators = lna_generators()
    generators["onoise_rsrc"] *= math.sqrt(2)
    split = post.noise_split(raw.read_one(noise_plot(tmp_path / "n.raw", generators)))
    assert split["cs"] == pytest.approx(0.32, rel=1e-6)


@pytest.mark.parametrize("change", ["unknown kind", "no group", "short total", "no source"])
def test_noise_split_rejects_bad_plots(tmp_path, change):
    generators = lna_generators()
    total = None
    if change == "unknown kind":
        generators["onoise.d.xdut.xlna.d1"] = 0.1e-9
    elif change == "no group":
        generators["onoise_r.xdut.xlna.xrnew.rbody"] = 0.1e-9
    elif change == "short total":
        total = 1.0e-9
    else:
        del generators["onoise_rsrc"], generators["onoise_rsrc_thermal"]
    with pytest.raises(MeasureError):
        post.noise_split(raw.read_one(noise_plot(tmp_path / "n.raw", generators, total)))


def test_post_lna_prints_each_setting(tmp_path, capsys):
    for setting, share in zip(post.SETTINGS, (0.64, 0.49, 0.81)):
        noise_plot(tmp_path / f"lna_noise_{setting}.raw", lna_generators(share))
    assert post.main(["post", "lna", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["noise_cs_b"]) == pytest.approx(0.49, rel=1e-5)
    assert float(printed["noise_cs_c"]) == pytest.approx(0.81, rel=1e-5)
    assert float(printed["noise_f_a"]) == pytest.approx(1 + 0.64 + 0.14 + 0.1225 + 0.0025 + 0.0029, rel=1e-5)


def test_post_lna_fails_on_missing_setting(tmp_path):
    noise_plot(tmp_path / "lna_noise_a.raw", lna_generators())
    assert post.main(["post", "lna", str(tmp_path)]) == 1
