"""DSB noise figure estimate: a calibrated transient, then .noise at its operating point.

ngspice's d_cosim cannot take part in a second analysis, so the transient with amp_cal and the
.ac and .noise runs are two decks, both built on signoff's header and netlist for the corner.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

import measure
from spice_decks import build_deck, prepare, run

BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0
HARMONICS = (1, 3, 5)
COPIES = range(1, 8)


def switch_resistance(folder, t, vgs, threshold, t_start, t_stop, f_lo):
    # mean conductance over the conducting part of whole LO periods
    table = measure.read_wrdata(folder / "switch_dc.txt")
    gate = table[next(name for name in table if name != "i(vsw_drain)")]
    conductance = -table["i(vsw_drain)"] / 10e-3
    stop, count = measure.lo.whole_periods(t_start, t_stop, f_lo)
    _, values = measure.uniform_window(t, vgs, t_start, stop, count * 200)
    on = values > threshold
    if not on.any():
        raise ValueError("the switch never conducts in the window")
    return 1 / np.mean(np.interp(values[on], gate, conductance))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = os.environ["SIGNOFF_VDD"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    prepare(folder)

    # calibrated transient: bank, LO, duty, overdrive and tank gain
    tran_log = run(folder, "noise_tran.sp", build_deck("noise_tran.sp", {".param vdd=1.8": f".param vdd={vdd}"}))
    bank = int(round(measure.logged_value(tran_log, "bank_code")))
    tone = measure.logged_value(tran_log, "tone_hz")
    amplitude = measure.logged_value(tran_log, "source_amplitude")
    start, stop = measure.logged_value(tran_log, "window_start"), measure.logged_value(tran_log, "window_stop")
    w = measure.read_wrdata(folder / "noise_tran.txt")
    t = w["time"]
    f_lo = measure.lo_frequency(t, w["v(xdut.lop)"], w["v(xdut.lon)"], start, stop)
    threshold = measure.window_mean(t, w["v(xdut.vg)"] - w["v(xdut.vcm)"], start, stop)
    vgs = w["v(xdut.xmixer.gp)"] - np.minimum(w["v(xdut.xp)"], w["v(xdut.ifp)"])
    duty = measure.switch_duty(t, vgs, threshold, start, stop, f_lo)
    # the folding formula holds for duty up to 0.5 only
    folded_duty = min(duty, 0.5)
    tank = w["v(xdut.xp)"] - w["v(xdut.xn)"]
    periods = np.floor((stop - start) * tone)
    tank_amplitude, _ = measure.fit_tone(t, tank, tone, start, periods=periods, extra=(f_lo,))
    tank_gain = tank_amplitude / amplitude

    # tank, switch and amplifier noise at that code and LO
    settings = {".param vdd=1.8 bank=0 f_lo=2.44e9 f_tone=2.45e9": f".param vdd={vdd} bank={bank} f_lo={f_lo:.6e} f_tone={tone:.6e}"}
    log = run(folder, "noise_ac.sp", build_deck("noise_ac.sp", settings))
    r_switch = 2 * switch_resistance(folder, t, vgs, threshold, start, stop, f_lo)

    # mixer load: the copy whose .ac tank gain matches the transient one
    loads = np.array([measure.logged_value(log, f"rmix_ohm{copy}") for copy in COPIES])
    gains = np.array([measure.logged_value(log, f"tank_gain{copy}") for copy in COPIES])
    if not np.all(np.diff(gains) > 0):
        raise ValueError("tank gain does not rise with the mixer load resistance")
    if not gains[0] <= tank_gain <= gains[-1]:
        raise ValueError(f"tank gain {tank_gain:.3f} lies outside the copies' {gains[0]:.3f} to {gains[-1]:.3f}")
    load = np.exp(np.interp(tank_gain, gains, np.log(loads)))

    # fold each copy's tank noise, then interpolate at the matched load
    s_bb = measure.logged_value(log, "bb_inoise") ** 2
    figures = []
    for copy in COPIES:
        s_tank, s_source = {}, {}
        for n in HARMONICS:
            # swap the source's own noise at the corner for its noise at 290 K
            total = measure.logged_value(log, f"onoise_h{n}_c{copy}") ** 2
            gain = measure.logged_value(log, f"onoise_h{n}_c{copy}") / measure.logged_value(log, f"inoise_h{n}_c{copy}")
            s_source[n] = 4 * BOLTZMANN * 290 * SOURCE_RESISTANCE * gain**2
            s_tank[n] = total + s_source[n] * (1 - temperature / 290)
        figures.append(measure.dsb_noise_figure_db(folded_duty, s_tank, s_source[1], r_switch, temperature, s_bb))
    nf = np.interp(np.log(load), np.log(loads), figures)

    print(f"bank_code = {bank}")
    print(f"lo_ghz = {measure.logged_value(tran_log, 'lo_ghz'):.6f}")
    print(f"tail_code = {int(round(measure.logged_value(tran_log, 'tail_code')))}")
    print(f"tone_ghz = {tone / 1e9:.6f}")
    print(f"switch_duty = {duty:.4f}")
    print(f"folded_duty = {folded_duty:.4f}")
    print(f"switch_resistance_ohm = {r_switch:.2f}")
    print(f"tank_gain_db = {20 * np.log10(tank_gain):.3f}")
    print(f"mixer_load_ohm = {load:.1f}")
    print(f"bb_noise_nv = {np.sqrt(s_bb) * 1e9:.3f}")
    print(f"nf_dsb_db = {nf:.3f}")


if __name__ == "__main__":
    main()
