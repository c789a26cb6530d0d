"""RF bench figures from one run's waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

import measure

SERIES_RESISTANCE = 25.0
DECISIONS = 4
DETECTOR_PERIODS = 5
PERIOD_END_GUARD = 0.5e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    edge_hz = float(os.environ["SIGNOFF_EDGE_GHZ"]) * 1e9
    log = (folder / "run.log").read_text(errors="replace")
    amplitude = measure.logged_value(log, "source_amplitude")
    tone = measure.logged_value(log, "tone_ghz") * 1e9
    probe_windows = [(measure.logged_value(log, f"probe_window{k}_start"), measure.logged_value(log, f"probe_window{k}_stop")) for k in (1, 2)]
    enable_after = measure.logged_value(log, "enable_after")
    edge_start = measure.logged_value(log, "edge_start")
    print(f"reading {folder / 'rf.txt'}", file=sys.stderr)
    w = measure.read_wrdata(folder / "rf.txt")
    t = w["time"]
    lop, lon = w["v(xdut.lop)"], w["v(xdut.lon)"]

    # calibration timing
    enable = measure.crossing_time(t, w["v(en)"], vdd / 2, enable_after, "rising")
    done = measure.crossing_time(t, w["v(done)"], vdd / 2, enable, "rising")
    mid_code = measure.crossing_time(t, w["v(tail3)"], vdd / 2, enable, "rising")
    first_decision = measure.crossing_time(t, w["v(clk)"], vdd / 2, mid_code + 50e-9, "falling")

    # swing before and after calibration
    swing = measure.differential_swing(t, lop, lon, done + 20e-9, done + 40e-9)
    swing_pre = measure.differential_swing(t, lop, lon, first_decision - 20e-9, first_decision)
    code = measure.held_code(t, [w[f"v(tail{bit})"] for bit in range(4)], done + 20e-9, vdd)

    # LO and conversion gain in the window after DONE
    start = done + 40e-9
    f_lo = measure.lo_frequency(t, lop, lon, start, start + 200e-9)
    f_if = abs(tone - f_lo)
    baseband = w["v(bbp)"] - w["v(bbn)"]
    output, _ = measure.fit_tone(t, baseband, f_if, start, periods=2)
    if start + 2 / f_if > edge_start:
        raise ValueError(f"gain window ends at {(start + 2 / f_if) * 1e9:.0f} ns, after the tone moves (IF {f_if / 1e6:.2f} MHz)")
    tank = w["v(xdut.xp)"] - w["v(xdut.xn)"]
    tank_amplitude, _ = measure.fit_tone(t, tank, tone, start, periods=2 * tone / f_if, extra=(f_lo,))

    # gain with the probe exactly at the band edge, over both probe windows
    # The probe's phase step reaches the IF with the sign of the probe's offset from the LO.
    baseband_windows = []
    edge_if = abs(edge_hz - f_lo)
    for window_start, window_stop in probe_windows:
        points = int(np.ceil((window_stop - window_start) * edge_if * 256)) + 64
        baseband_windows.append(measure.uniform_window(t, baseband, window_start, window_stop, points))
    edge_output = abs(measure.probe_phasor(baseband_windows, edge_if, sign=1 if edge_hz > f_lo else -1))

    # detector settling and comparator regeneration at each decision
    clock = w["v(clk)"]
    gap = w["v(xdut.det)"] - w["v(xdut.ref)"]
    regenerated = np.maximum(w["v(xdut.xcmp.outp)"], w["v(xdut.xcmp.outn)"])
    _, falls = measure.crossings(t, clock, vdd / 2, "falling")
    falls = falls[falls > mid_code + 50e-9][:DECISIONS]
    if len(falls) < DECISIONS:
        raise ValueError(f"only {len(falls)} decisions after the mid code")
    span = DETECTOR_PERIODS / f_lo
    settle, regeneration, margin = [], [], []
    for number, decision in enumerate(falls, start=1):
        period_end = measure.crossing_time(t, clock, vdd / 2, decision, "rising") - PERIOD_END_GUARD
        at_decision = measure.window_mean(t, gap, decision - span, decision)
        at_end = measure.window_mean(t, gap, period_end - span, period_end)
        regenerated_at = measure.crossing_time(t, regenerated, vdd / 2, decision, "rising")
        print(f"det_gap_decision{number}_mv = {1e3 * at_decision:.3f}")
        print(f"det_gap_end{number}_mv = {1e3 * at_end:.3f}")
        settle.append(abs(at_end - at_decision))
        regeneration.append(regenerated_at - decision)
        margin.append(period_end + PERIOD_END_GUARD - regenerated_at)

    # switch overlap against the replica threshold
    threshold = measure.window_mean(t, w["v(xdut.vg)"] - w["v(xdut.vcm)"], done + 20e-9, done + 40e-9)
    gp, gn = w["v(xdut.xmixer.gp)"], w["v(xdut.xmixer.gn)"]
    xp, xn, ifp, ifn = w["v(xdut.xp)"], w["v(xdut.xn)"], w["v(xdut.ifp)"], w["v(xdut.ifn)"]
    gates = [gp - np.minimum(xp, ifp), gp - np.minimum(xn, ifn), gn - np.minimum(xp, ifn), gn - np.minimum(xn, ifp)]
    all_on = measure.overlap_share(t, gates, threshold, done + 20e-9, done + 40e-9, f_lo)
    duty = measure.switch_duty(t, gates[0], threshold, done + 20e-9, done + 40e-9, f_lo)

    # input match from the probe windows
    port_voltage = w["v(rfp)"] - w["v(rfn)"]
    port_current = (w["v(rfp_src)"] - w["v(rfp)"]) / SERIES_RESISTANCE
    s11_db, _ = measure.s11_two_windows(t, port_voltage, port_current, *probe_windows, edge_hz, f_lo)

    idd = measure.supply_current_ma(t, w["i(vdd)"], done, done + 100e-9)

    # LO at the port, DC offset at BB, and supply current with EN low between the calibrations
    leakage, _ = measure.fit_tone(t, port_voltage, f_lo, start, periods=2 * f_lo / f_if, extra=(tone,))
    offset = measure.window_mean(t, baseband, start, start + 2 / f_if)
    disable = measure.crossing_time(t, w["v(en)"], vdd / 2, enable_after - 10e-9, "falling")
    if disable > enable:
        raise ValueError("EN does not fall before the measured calibration")
    idd_off = measure.supply_current_ma(t, w["i(vdd)"], disable + 15e-9, enable - 1e-9)

    print(f"lo_window_ghz = {f_lo / 1e9:.6f}")
    print(f"if_mhz = {f_if / 1e6:.4f}")
    print(f"gain_db = {measure.gain_db(output, amplitude):.3f}")
    print(f"edge_if_mhz = {edge_if / 1e6:.4f}")
    print(f"edge_gain_db = {measure.gain_db(edge_output, amplitude):.3f}")
    print(f"tank_gain_db = {measure.gain_db(tank_amplitude, amplitude):.3f}")
    print(f"s11_db = {s11_db:.3f}")
    print(f"amp_v = {swing:.4f}")
    print(f"amp_pre_v = {swing_pre:.4f}")
    print(f"amp_pre_error_pct = {measure.precal_error_percent(swing_pre):.3f}")
    print(f"done_ns = {(done - enable) * 1e9:.3f}")
    print(f"tail_code = {code}")
    print(f"idd_ma = {idd:.4f}")
    print(f"lo_leakage_uv = {1e6 * leakage:.2f}")
    print(f"lo_leakage_dbm = {10 * np.log10(leakage**2 / 100 / 1e-3):.2f}")
    print(f"bb_offset_mv = {1e3 * offset:.3f}")
    print(f"idd_en_low_ua = {1e3 * idd_off:.2f}")
    print(f"switch_duty = {duty:.4f}")
    print(f"all_on_share = {all_on:.4f}")
    print(f"switch_threshold_v = {threshold:.4f}")
    print(f"det_settle_mv = {1e3 * max(settle):.3f}")
    print(f"cmp_regeneration_ns = {1e9 * max(regeneration):.3f}")
    print(f"cmp_margin_ns = {1e9 * min(margin):.3f}")


if __name__ == "__main__":
    main()
