# ----------------------------------------------------------------------------
# test_model.py    model equations and block-deck figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from elkhorn import model, post
from elkhorn.measure import MeasureError, open_volts
from rawfiles import write_raw


# ----------------------------------------------------------------------------
# equations, against cases worked by hand
# ----------------------------------------------------------------------------
def test_conversion_gain_of_the_typical_budget():
    # 2/pi x 36 mS x 201 ohm x 0.95 x 0.85 x 0.79 = 2.939, 9.36 dB
    gain = model.conversion_gain(36e-3, 0.95, 0.85, 201, 0.79)
    assert gain == pytest.approx(2.939, rel=1e-3)
    assert 20 * math.log10(gain) == pytest.approx(9.36, abs=0.01)


def test_tank_impedance_at_centre_and_edges():
    # R 200 ohm, 200 MHz, Q 4: the -3 dB edges sit at f0 (sqrt(1 + 1/64) -+ 1/8)
    assert model.tank_impedance(200e6, 200, 200e6, 4) == pytest.approx(200)
    for edge in (176.556e6, 226.556e6):
        assert model.tank_impedance(edge, 200, 200e6, 4) == pytest.approx(200 / math.sqrt(2), rel=1e-4)


def test_tank_rlc_of_setting_a():
    # 201 ohm, 200 MHz, 50 MHz: Q 4, C 15.84 pF, L 39.98 nH
    inductance, capacitance = model.tank_rlc(201, 200e6, 50e6)
    assert capacitance == pytest.approx(15.84e-12, rel=1e-3)
    assert inductance == pytest.approx(39.98e-9, rel=1e-3)


def test_switching_efficiency_of_ideal_switching():
    assert model.switching_efficiency(2 / math.pi * 0.036 * 0.95, 0.036, 0.95) == pytest.approx(1.0)
    assert model.switching_efficiency(0.0174, 0.036, 0.95) == pytest.approx(0.799, rel=1e-3)


def test_ssb_noise_figure_adds_switching_and_image():
    assert model.ssb_noise_figure(5.0) == pytest.approx(5.0 + 3.922 + 3.010, abs=1e-3)


def test_ip3_from_the_third_order_term():
    # g1 = 1, g3 = -4/3 put the intercept at 1 V; 1 V peak open from 100 ohm
    # is 1.25 mW, 0.97 dBm, and half the transfer doubles the voltage
    assert model.ip3_gate_volts(1.0, -4 / 3) == pytest.approx(1.0)
    assert model.ip3_dbm(1.0, 1.0, 1.0) == pytest.approx(0.969, abs=1e-3)
    assert model.ip3_dbm(1.0, 0.5, 1.0) == pytest.approx(0.969 + 6.021, abs=1e-3)


def test_pair_compresses_1_db_at_its_cubic_point():
    # with g5 = 0 the gain is 1 - a^2 for an intercept of 1 V: 1 dB at a = 0.3297
    assert 20 * math.log10(model.pair_compression(0.3297, 1.0, -4 / 3, 0.0)) == pytest.approx(-1.0, abs=0.01)
    assert model.pair_compression(1e-4, 1.0, -4 / 3, 0.0) == pytest.approx(1.0, abs=1e-6)


def test_pair_output_never_falls_past_its_peak():
    drives = np.linspace(0.05, 3.0, 60)
    outputs = [drive * model.pair_compression(drive, 1.0, -4 / 3, -0.5) for drive in drives]
    assert np.all(np.diff(outputs) >= -1e-12)


def test_pair_gain_never_rises_with_an_expansive_fifth_order():
    drives = np.linspace(0.01, 1.0, 100)
    gains = [model.pair_compression(drive, 1.0, -4 / 3, 5.0) for drive in drives]
    assert np.all(np.diff(gains) <= 1e-12)
    assert gains[-1] == pytest.approx(1 - 3 / 4 * 4 / 3 * 0.16 + 5 / 8 * 5 * 0.16 ** 2)


def test_pair_never_compresses_while_expansive():
    assert model.pair_compression(0.5, 1.0, 4 / 3, 0.0) == 1.0


def test_clamp_compression_of_a_sine_clipped_at_half_its_peak():
    assert model.clamp_compression(0.3, 0.4) == 1.0
    assert model.clamp_compression(2.0, 1.0) == pytest.approx(0.609, abs=1e-3)


def test_lift_current_of_a_half_wave_conductance():
    # i = G v over the supply only: the fundamental of a half-wave is G a / 2
    lifts = np.linspace(0, 0.8, 17)
    assert model.lift_current(0.5, lifts, 2e-3 * lifts) == pytest.approx(0.5e-3, rel=1e-3)
    # past the top of the table the last slope is held
    assert model.lift_current(1.6, lifts, 2e-3 * lifts) == pytest.approx(1.6e-3, rel=1e-3)


def test_lift_compression_of_a_half_wave_conductance():
    # v + Z G v / 2 = a: with Z G = 0.5 the side reaches 0.8 of its linear peak
    lifts = np.linspace(0, 0.8, 17)
    assert model.lift_compression(0.4, 250.0, lifts, 2e-3 * lifts) == pytest.approx(0.8, rel=1e-4)
    assert model.lift_compression(0.4, 250.0, lifts, 0 * lifts) == pytest.approx(1.0)


def test_lift_compression_starts_at_the_knee():
    # no current below a 0.4 V knee, so a smaller swing keeps its gain
    lifts = np.linspace(0, 0.8, 17)
    currents = 5e-3 * np.maximum(lifts - 0.4, 0)
    assert model.lift_compression(0.35, 300.0, lifts, currents) == pytest.approx(1.0)
    assert model.lift_compression(0.6, 300.0, lifts, currents) < 0.95


# ----------------------------------------------------------------------------
# receive chain
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("emf_gain", [0.5, 1.0, 3.0, 7.0, 30.0])
def test_chain_noise_of_an_ideal_lna_and_a_noiseless_mixer(emf_gain):
    assert model.chain_noise_figure_db(1.0, 1.0, emf_gain) == pytest.approx(6.93, abs=0.005)


def test_chain_noise_of_a_known_case():
    # F = 2.3 + 2.0 x 2 / 6.6 = 2.906, 4.63 dB, and 6.93 dB for switching and image
    assert model.chain_noise_figure_db(2.3, 3.0, math.sqrt(6.6)) == pytest.approx(11.6, abs=0.05)


def test_chain_noise_falls_with_the_lna_gain():
    low = model.chain_noise_figure_db(2.0, 4.0, 2.0)
    high = model.chain_noise_figure_db(2.0, 4.0, 8.0)
    assert high < low
    assert high > model.chain_noise_figure_db(2.0, 1.0, 8.0)


def test_chain_input_of_a_known_pin_voltage():
    # 0.28 V on the pins through a gain of 7 needs 40 mV peak EMF, 4 uW from 50 ohm
    assert model.chain_input_dbm(0.28, 7.0) == pytest.approx(-23.98, abs=0.01)
    assert model.chain_input_dbm(0.28, 14.0) == pytest.approx(-23.98 - 6.021, abs=0.01)


# ----------------------------------------------------------------------------
# one corner from synthetic block figures
# ----------------------------------------------------------------------------
def synthetic_blocks(resistance=200.0, quality=4.0, g=0.036, h_in=0.95, h_src=0.95, eta=0.85, h_buf=0.8, g_c=0.027):
    """Block figures of an ideal mixer; setting C has its own G (its gain step)."""
    gm = {"headroom_v": 10.0}
    switching = {}
    for prefix, g_pair in (("", g), ("c_", g_c)):
        switching.update({f"{prefix}g1_ms": g_pair * 1e3, f"{prefix}g3_ma_per_v3": -4 / 3 * g_pair * 1e3,
                          f"{prefix}g5_ma_per_v5": 0.0})
    tank, ifbuf = {}, {}
    for mhz in (125, 150, 175, 200, 225, 250, 275, 300):
        for prefix, g_pair in (("", g), ("c_", g_c)):
            gm[f"{prefix}g_{mhz}_ms"] = g_pair * 1e3
            gm[f"{prefix}h_in_{mhz}"] = h_in
            gm[f"{prefix}h_src_{mhz}"] = h_src
            switching[f"{prefix}g_conv_{mhz}_ms"] = 2 / math.pi * g_pair * h_in * eta * 1e3
        for setting, centre in (("a", 200e6), ("b", 150e6), ("c", 250e6)):
            tank[f"z_{setting}_{mhz}_ohm"] = model.tank_impedance(mhz * 1e6, resistance, centre, quality)
            ifbuf[f"gain_{setting}_{mhz}"] = h_buf
    noise = {"nf_held_a": 5.0, "nf_held_b": 6.0, "nf_held_c": 7.0}
    lift = {f"i_{setting}_{mv}_ua": 0.0 for setting in "abc" for mv in model.LIFT_MV}
    lna = {}
    for setting, gain in (("a", 7.0), ("b", 7.2), ("c", 6.8)):
        lna.update({f"gain_{setting}_db": 20 * math.log10(gain / 0.55), f"emf_gain_{setting}": gain,
                    f"f_{setting}": 2.3})
    return {"gm": gm, "switching": switching, "tank_lo": tank, "tank_lift": lift, "ifbuf": ifbuf, "noise": noise,
            "lna": lna}


def lifted(blocks, setting, conductance, knee):
    """A tank side that draws conductance x (lift - knee) over the knee."""
    for mv in model.LIFT_MV:
        blocks["tank_lift"][f"i_{setting}_{mv}_ua"] = conductance * max(mv / 1e3 - knee, 0) * 1e6
    return blocks


def test_corner_recovers_tank_and_gain():
    figures = model.Corner(synthetic_blocks()).figures()
    gain = model.conversion_gain(0.036, 0.95, 0.85, 200, 0.8)
    assert figures["cg_a_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["centre_a_mhz"] == pytest.approx(200, rel=1e-4)
    assert figures["centre_b_mhz"] == pytest.approx(150, rel=1e-4)
    assert figures["bw_a_mhz"] == pytest.approx(50, rel=1e-4)
    assert figures["bw_b_mhz"] == pytest.approx(37.5, rel=1e-4)
    assert figures["eta_b"] == pytest.approx(0.85)
    assert figures["nf_b_db"] == pytest.approx(6.0 + 6.932, abs=1e-3)
    assert figures["centre_c_mhz"] == pytest.approx(250, rel=1e-4)
    assert figures["bw_c_mhz"] == pytest.approx(62.5, rel=1e-4)
    assert figures["eta_c"] == pytest.approx(0.85)


def test_corner_setting_c_takes_its_own_transconductance():
    # the same tank in every setting, so only G sets A over C: 36 over 27 mS
    figures = model.Corner(synthetic_blocks(g=0.036, g_c=0.027)).figures()
    assert figures["cg_a_db"] - figures["cg_c_db"] == pytest.approx(20 * math.log10(36 / 27), abs=1e-3)
    assert figures["iip3_c_dbm"] - figures["iip3_a_dbm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["iip3_dbm"] == pytest.approx(min(figures[f"iip3_{s}_dbm"] for s in "abc"))


def test_corner_names_a_missing_figure_of_setting_c():
    blocks = synthetic_blocks()
    del blocks["switching"]["c_g_conv_250_ms"]
    with pytest.raises(model.ModelError, match="c_g_conv_250_ms"):
        model.Corner(blocks).figures()


def test_corner_gain_follows_the_tank_resistance():
    low = model.Corner(synthetic_blocks(resistance=100.0)).figures()["cg_a_db"]
    high = model.Corner(synthetic_blocks(resistance=200.0)).figures()["cg_a_db"]
    assert high - low == pytest.approx(6.021, abs=1e-3)


def test_corner_p1db_sits_9_6_db_under_ip3_for_a_cubic_pair():
    figures = model.Corner(synthetic_blocks()).figures()
    assert figures["p1db_a_dbm"] == pytest.approx(figures["iip3_a_dbm"] - 9.64, abs=0.05)


def test_corner_p1db_falls_with_a_low_clamp():
    blocks = synthetic_blocks()
    free = model.Corner(blocks).figures()["p1db_a_dbm"]
    blocks["gm"]["headroom_v"] = 0.05
    assert model.Corner(blocks).figures()["p1db_a_dbm"] < free - 3


def test_corner_p1db_falls_when_the_tank_draws_current_over_the_supply():
    free = model.Corner(synthetic_blocks()).figures()
    # a knee above the free P1dB's swing changes nothing; a low one compresses C only
    high = model.Corner(lifted(synthetic_blocks(), "c", 5e-3, 5.0)).figures()
    low = model.Corner(lifted(synthetic_blocks(), "c", 5e-3, 0.1)).figures()
    assert high["p1db_c_dbm"] == pytest.approx(free["p1db_c_dbm"], abs=1e-6)
    assert low["p1db_c_dbm"] < free["p1db_c_dbm"] - 1
    assert low["p1db_a_dbm"] == pytest.approx(free["p1db_a_dbm"], abs=1e-6)


def test_corner_p1db_beyond_the_top_level_is_a_noted_bound():
    blocks = synthetic_blocks()
    blocks["switching"]["g3_ma_per_v3"] = -1e-6
    corner = model.Corner(blocks)
    assert corner.p1db_dbm("a") == 10.0
    assert "does not compress" in corner.notes[0]


def test_chain_gain_is_the_lna_gain_plus_the_mixer_gain():
    corner = model.Corner(synthetic_blocks())
    chain = corner.chain_figures()
    for setting in "abc":
        lna_db = corner.block("lna", f"gain_{setting}_db")
        assert chain[f"chain_cg_{setting}_db"] == pytest.approx(lna_db + corner.gain_db(setting), abs=1e-9)


def test_chain_noise_takes_the_mixer_held_factor():
    chain = model.Corner(synthetic_blocks()).chain_figures()
    assert chain["chain_nf_b_db"] == pytest.approx(model.chain_noise_figure_db(2.3, 10 ** 0.6, 7.2), abs=1e-9)


def test_chain_p1db_is_the_mixer_pin_voltage_from_50_ohm():
    # the mixer compresses at the same pin voltage however it is driven
    blocks = synthetic_blocks()
    corner = model.Corner(blocks)
    for setting in "abc":
        mixer_dbm = corner.p1db_dbm(setting)
        pins = open_volts(mixer_dbm, 100.0) * 0.95
        expected = model.chain_input_dbm(pins, blocks["lna"][f"emf_gain_{setting}"])
        assert corner.chain_p1db_dbm(setting) == pytest.approx(expected, abs=1e-3)


def test_chain_notes_the_linear_lna():
    corner = model.Corner(synthetic_blocks())
    corner.chain_figures()
    assert any("holds the LNA linear" in note for note in corner.notes)


def test_chain_names_a_missing_lna_figure():
    blocks = synthetic_blocks()
    del blocks["lna"]["emf_gain_c"]
    with pytest.raises(model.ModelError, match="emf_gain_c"):
        model.Corner(blocks).chain_figures()


def test_corner_names_a_missing_figure():
    blocks = synthetic_blocks()
    del blocks["switching"]["g_conv_200_ms"]
    with pytest.raises(model.ModelError, match="g_conv_200_ms"):
        model.Corner(blocks).figures()


def test_model_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 2


# ----------------------------------------------------------------------------
# block-deck figures from synthetic raw files
# ----------------------------------------------------------------------------
def test_switching_ignores_the_folded_sum_product(tmp_path):
    time = np.arange(0, 121e-9, 5e-12)
    pins = sum(0.01 * np.sin(2 * math.pi * hz * time) for hz in post.CONV_TONES_HZ)
    # 2 mA at 125 MHz and a larger sum product at 4.125 GHz
    drain = 2e-3 * np.sin(2 * math.pi * 125e6 * time) + 5e-3 * np.sin(2 * math.pi * 4.125e9 * time)
    write_raw(tmp_path / "switching.raw", "Transient Analysis", ["time", "i(vsp)", "i(vsn)", "v(rfp)", "v(rfn)"],
              [time, drain / 2, -drain / 2, pins / 2, -pins / 2])
    write_raw(tmp_path / "switching_c.raw", "Transient Analysis", ["time", "i(vsp)", "i(vsn)", "v(rfp)", "v(rfn)"],
              [time, drain / 2, -drain / 2, pins / 2, -pins / 2])
    time, gates, drain = two_tone(0.033, -0.11, -1.2)
    write_raw(tmp_path / "switching_two.raw", "Transient Analysis", ["time", "i(vsp)", "i(vsn)", "v(rfg_p)", "v(rfg_n)"],
              [time, drain / 2, -drain / 2, gates / 2, -gates / 2])
    time, gates, drain = two_tone(0.022, -0.05, -0.5, post.TWO_TONES_C_HZ)
    write_raw(tmp_path / "switching_two_c.raw", "Transient Analysis", ["time", "i(vsp)", "i(vsn)", "v(rfg_p)", "v(rfg_n)"],
              [time, drain / 2, -drain / 2, gates / 2, -gates / 2])
    figures = post.switching_figures(tmp_path)
    assert figures["g_conv_125_ms"] == pytest.approx(200, rel=1e-3)
    # C's five tones start at 2.2 GHz, so the 125 MHz current is no tone of it
    assert figures["c_g_conv_200_ms"] < 1
    assert figures["c_g1_ms"] == pytest.approx(2 / math.pi * 22, rel=2e-3)
    assert figures["g1_ms"] == pytest.approx(2 / math.pi * 33, rel=2e-3)


def test_tank_impedance_from_the_test_current(tmp_path):
    time = np.arange(0, 121e-9, 5e-12)
    for setting in ("a", "b", "c"):
        tank = sum(2 * post.TANK_TEST_AMPS * 100 * mhz / 200 * np.sin(2 * math.pi * mhz * 1e6 * time)
                   for mhz in (125, 150, 175, 200, 225, 250, 275, 300))
        write_raw(tmp_path / f"tank_lo_{setting}.raw", "Transient Analysis",
                  ["time", "v(xdut.outp)", "v(xdut.outn)"], [time, tank / 2, -tank / 2])
    figures = post.tank_lo_figures(tmp_path)
    assert figures["z_a_200_ohm"] == pytest.approx(100, rel=1e-3)
    assert figures["z_b_125_ohm"] == pytest.approx(62.5, rel=1e-3)
    assert figures["z_c_300_ohm"] == pytest.approx(150, rel=1e-3)


def lift_raws(tmp_path, knee=0.4, conductance=5e-3, small=0.5e-3, top=0.8):
    lift = np.arange(0, top + 1e-9, 0.01)
    for setting in "abc":
        side = 4e-3 + small * lift + conductance * np.maximum(lift - knee, 0)
        write_raw(tmp_path / f"tank_lift_{setting}.raw", "DC transfer characteristic",
                  ["v(v-sweep)", "i(vsp)", "i(vsn)"], [lift, side, side])


def test_tank_lift_takes_off_the_small_signal_line(tmp_path):
    lift_raws(tmp_path)
    figures = model.tank_lift_figures(tmp_path)
    assert figures["i_a_0_ua"] == pytest.approx(0, abs=1e-6)
    assert figures["i_b_300_ua"] == pytest.approx(0, abs=1e-6)
    assert figures["i_c_600_ua"] == pytest.approx(1000, rel=1e-6)
    assert len(figures) == 3 * len(model.LIFT_MV)


def test_tank_lift_fails_on_a_short_sweep(tmp_path):
    lift_raws(tmp_path, top=0.5)
    with pytest.raises(MeasureError, match="800 mV"):
        model.tank_lift_figures(tmp_path)


def test_blocks_from_log_needs_the_lift_and_lna_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gm_headroom_v = 1\nswitching_g1_ms = 2\ntank_lo_z_a_200_ohm = 3\nifbuf_gain_a = 0.8\n"
                   "noise_nf_held_a = 5\ntank_lift_i_a_0_ua = 0\nlna_f_a = 2.3\n")
    blocks = model.blocks_from_log(log)
    assert blocks["tank_lift"] == {"i_a_0_ua": 0.0}
    assert blocks["tank_lo"] == {"z_a_200_ohm": 3.0}
    assert blocks["lna"] == {"f_a": 2.3}
    log.write_text(log.read_text().replace("lna_f_a = 2.3\n", ""))
    with pytest.raises(model.ModelError, match="lna"):
        model.blocks_from_log(log)


def gm_raws(tmp_path, g1, falls=True, step=2.0):
    for name, tones, g_pair in (("gm_ac", post.CONV_TONES_HZ, g1), ("gm_ac_c", post.CONV_TONES_C_HZ, g1 / step)):
        freq = np.array(tones)
        gates = 0.9 + 0j * freq
        write_raw(tmp_path / f"{name}.raw", "AC Analysis",
                  ["frequency", "i(vsp)", "i(vsn)", "v(rfg_p)", "v(rfg_n)", "v(rfp)", "v(rfn)", "v(rfa)", "v(rfb)"],
                  [freq + 0j, g_pair * gates / 2, -g_pair * gates / 2, gates / 2, -gates / 2, 0.5 + 0 * gates,
                   -0.5 + 0 * gates, 0.5 / 0.95 + 0 * gates, -0.5 / 0.95 + 0 * gates])
    blobs = []
    for step in range(19):
        gain = g1 * (1 if step < 10 or not falls else 0.5)
        one = write_raw(tmp_path / "one.raw", "AC Analysis", ["frequency", "i(vsp)", "i(vsn)", "v(rfg_p)", "v(rfg_n)"],
                        [np.array([2.2e9 + 0j]), np.array([gain / 2 + 0j]), np.array([-gain / 2 + 0j]),
                         np.array([0.5 + 0j]), np.array([-0.5 + 0j])])
        blobs.append(one.read_bytes())
    (tmp_path / "gm_headroom.raw").write_bytes(b"".join(blobs))


def test_gm_figures(tmp_path):
    gm_raws(tmp_path, 0.033)
    figures = post.gm_figures(tmp_path)
    assert figures["g_200_ms"] == pytest.approx(33, rel=1e-6)
    assert figures["h_in_200"] == pytest.approx(0.9, rel=1e-6)
    assert figures["h_src_200"] == pytest.approx(0.95, rel=1e-6)
    assert figures["c_g_250_ms"] == pytest.approx(16.5, rel=1e-6)
    assert figures["step_db"] == pytest.approx(6.021, abs=1e-3)
    # G halves between 0.9 and 1.0 V below the supply; 1 dB is 16% of the way
    assert figures["headroom_v"] == pytest.approx(0.9 + 0.1 * 1 / 6.021, abs=1e-3)


def test_gm_headroom_beyond_the_sweep_is_a_noted_bound(tmp_path, capsys):
    gm_raws(tmp_path, 0.033, falls=False)
    assert post.gm_figures(tmp_path)["headroom_v"] == pytest.approx(1.8)
    assert "does not fall by 1 dB" in capsys.readouterr().err


def test_gm_fails_on_a_missing_raw_file(tmp_path):
    gm_raws(tmp_path, 0.033)
    (tmp_path / "gm_headroom.raw").unlink()
    with pytest.raises(Exception, match="no such raw file"):
        post.gm_figures(tmp_path)


def two_tone(g1, g3, g5, tones=post.TWO_TONES_HZ):
    """Gate voltage and IF drain current of an ideal switching pair: the
    polynomial of the two RF tones, times the square wave's 2/pi, at the IF."""
    time = np.arange(0, 160.5e-9, 2e-12)
    level = np.where(time < 80e-9, 0.04, 0.08)
    low, high = (hz - post.LO_HZ for hz in tones)
    gates = level * (np.sin(2 * math.pi * tones[0] * time) + np.sin(2 * math.pi * tones[1] * time))
    # the same polynomial, evaluated on the tones moved down to the IF
    moved = level * (np.sin(2 * math.pi * low * time) + np.sin(2 * math.pi * high * time))
    drain = 2 / math.pi * (g1 * moved + g3 * moved ** 3 + g5 * moved ** 5)
    # a sum product near 4.2 GHz, which must not fold onto the IF tones
    drain += 1e-3 * np.sin(2 * math.pi * (tones[1] + post.LO_HZ) * time)
    return time, gates, drain


def test_third_order_recovers_the_polynomial():
    figures = post.third_order(*two_tone(0.033, -0.11, -1.2))
    assert figures["g1_ms"] == pytest.approx(2 / math.pi * 33, rel=2e-3)
    assert figures["g3_ma_per_v3"] == pytest.approx(2 / math.pi * -110, rel=2e-2)
    assert figures["g5_ma_per_v5"] == pytest.approx(2 / math.pi * -1200, rel=5e-2)
    assert figures["ip3_gate_v"] == pytest.approx(math.sqrt(4 / 3 * 0.033 / 0.11), rel=1e-2)
    assert figures["im3_slope"] > 3


def test_third_order_keeps_the_sign_of_an_expansive_pair():
    figures = post.third_order(*two_tone(0.033, 0.11, 0.0))
    assert figures["g3_ma_per_v3"] == pytest.approx(2 / math.pi * 110, rel=2e-2)


def test_ifbuf_gain_and_bandwidth(tmp_path):
    for setting, low in (("a", 125e6), ("b", 125e6), ("c", 200e6)):
        freq = np.linspace(low, low + 100e6, 5)
        write_raw(tmp_path / f"ifbuf_{setting}.raw", "AC Analysis",
                  ["frequency", "v(ifp)", "v(ifn)", "v(xdut.outp)", "v(xdut.outn)"],
                  [freq + 0j, 0.4 + 0j * freq, -0.4 + 0j * freq, 0.5 + 0j * freq, -0.5 + 0j * freq])
    freq = np.logspace(8, 10, 200)
    response = 0.8 / (1 + 1j * freq / 2.5e9)
    write_raw(tmp_path / "ifbuf_wide.raw", "AC Analysis", ["frequency", "v(ifp)", "v(ifn)", "v(xdut.outp)", "v(xdut.outn)"],
              [freq + 0j, response / 2, -response / 2, 0.5 + 0j * freq, -0.5 + 0j * freq])
    figures = post.ifbuf_figures(tmp_path)
    assert figures["gain_a"] == pytest.approx(0.8)
    assert figures["gain_c"] == pytest.approx(0.8)
    assert figures["bw_ghz"] == pytest.approx(2.5, rel=2e-2)


def test_every_block_deck_is_run_once():
    # the model runs its decks in a pool, longest first; each deck once
    assert sorted(model.LONGEST_FIRST) == sorted(model.DECKS)
