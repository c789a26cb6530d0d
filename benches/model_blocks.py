"""Block simulations that set the real-number model's parameters, and the model's run in Icarus."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import measure
from measure import fits
import threshold_post
from spice_decks import ROOT, build_deck, run

LAW_CODES = (4, 12)
SWEEP_CODE = 8
BANK_SEGMENT = 25e-9
LO_WINDOW = 12e-9
LAW_WINDOW = 15e-9
SWITCH_FIT = (0.15, 0.55)
TRANSFER_FIT = 0.1
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def vdd_setting(line):
    # the deck's first .param line with the corner's supply
    return {line: line.replace("vdd=1.8", f"vdd={os.environ['SIGNOFF_VDD']}", 1)}


def lo_per_bank(folder):
    run(folder, "vco_banks.sp", build_deck("vco_banks.sp", vdd_setting(".param vdd=1.8 code=8")))
    w = measure.read_wrdata(folder / "vco_banks.txt")
    t, lop, lon = w["time"], w["v(lop)"], w["v(lon)"]
    lo = [measure.lo_frequency(t, lop, lon, (bank + 1) * BANK_SEGMENT - LO_WINDOW, (bank + 1) * BANK_SEGMENT) for bank in range(8)]
    if not np.all(np.diff(lo) < 0):
        raise ValueError(f"the LO does not fall with the bank code: {[f'{f / 1e9:.4f}' for f in lo]}")
    return lo


def swing_law(folder, bank, header=None):
    # fit 1/A = 1/(k I) + 1/limit through the two forced codes, k = (4/pi) R
    code_a, code_b = LAW_CODES
    settings = {".param vdd=1.8 bank=3 code_a=4 code_b=12": f".param vdd={os.environ['SIGNOFF_VDD']} bank={bank} code_a={code_a} code_b={code_b}"}
    log = run(folder, "swing_law.sp", build_deck("swing_law.sp", settings, header))
    t_switch = measure.logged_value(log, "t_switch")
    t_end = measure.logged_value(log, "t_end")
    w = measure.read_wrdata(folder / "swing_law.txt")
    t, lop, lon, current = w["time"], w["v(lop)"], w["v(lon)"], w["i(vtail)"]
    windows = [(t_switch - LAW_WINDOW, t_switch), (t_end - LAW_WINDOW, t_end)]
    swing = [measure.differential_swing(t, lop, lon, *window) for window in windows]
    lo = [measure.lo_frequency(t, lop, lon, *window) for window in windows]
    tail = [measure.window_mean(t, current, *window) for window in windows]
    base, unit, tank_resistance, limit = fits.swing_law(LAW_CODES, tail, swing)

    # envelope time constant: 63% of the step between the codes
    level = swing[0] + (1 - math.exp(-1)) * (swing[1] - swing[0])
    settle = None
    for start in np.arange(t_switch, t_end - LAW_WINDOW, 1e-9):
        if measure.differential_swing(t, lop, lon, start, start + 2e-9) >= level:
            settle = start + 1e-9 - t_switch
            break
    if settle is None:
        raise ValueError("the swing never reaches 63% of its step")

    return {
        "base_current": base,
        "unit_current": unit,
        "tank_resistance": tank_resistance,
        "swing_limit": limit,
        "settle_ns": settle * 1e9,
        "pushing_hz": (lo[1] - lo[0]) / (LAW_CODES[1] - LAW_CODES[0]),
        "law_lo_hz": lo[0],
        "law_swing_a": swing[0],
        "law_swing_b": swing[1],
    }


def network(folder):
    run(folder, "network.sp", build_deck("network.sp", vdd_setting(".param vdd=1.8")))
    values = {}
    for code in range(8):
        gain = measure.read_wrdata(folder / f"network_gain_{code}")
        impedance = measure.read_wrdata(folder / f"network_impedance_{code}")
        f0, q, height = fits.resonance(gain["frequency"], gain["gain"])
        values[f"network_f0[{code}]"] = f0
        values[f"network_q[{code}]"] = q
        values[f"network_gain_f0[{code}]"] = height
        magnitude = np.hypot(impedance["resistance"], impedance["reactance"])
        f0, q, height = fits.resonance(impedance["frequency"], magnitude)
        values[f"impedance_f0[{code}]"] = f0
        values[f"impedance_q[{code}]"] = q
        values[f"impedance_r0[{code}]"] = height
    return values


def mixer(folder):
    log = run(folder, "mixer.sp", build_deck("mixer.sp", vdd_setting(".param vdd=1.8")))
    values = {name: measure.logged_value(log, name) for name in ("vcm_v", "vg_v", "threshold_v", "coupling", "if_capacitance")}

    # triode conductance k (vgs - onset) over the gate drive of a calibrated swing
    table = measure.read_wrdata(folder / "mixer_switch.txt")
    vgs = table["v-sweep"] - values["vcm_v"]
    slope, onset = fits.line_through(vgs, table["conductance"], values["threshold_v"] + SWITCH_FIT[0], values["threshold_v"] + SWITCH_FIT[1])
    return {
        "vcm": values["vcm_v"],
        "vg": values["vg_v"],
        "switch_threshold": values["threshold_v"],
        "switch_slope": slope,
        "switch_onset": onset,
        "coupling": values["coupling"],
        "if_capacitance": values["if_capacitance"],
    }


def amplifier(folder):
    log = run(folder, "bb.sp", build_deck("bb.sp", vdd_setting(".param vdd=1.8")))
    values = {"bb_gain_db": measure.logged_value(log, "bb_gain_1mhz_db"), "bb_pole_hz": 1e6 * measure.logged_value(log, "bb_pole_mhz")}

    log = run(folder, "bb_model.sp", build_deck("bb_model.sp", vdd_setting(".param vdd=1.8")))
    values["bb_noise"] = measure.logged_value(log, "bb_input_noise")

    # odd polynomial through the differential transfer
    table = measure.read_wrdata(folder / "bb_transfer.txt")
    a1, a3, a5 = fits.odd_transfer(table["v-sweep"], table["output"], TRANSFER_FIT)
    values.update({"transfer_a1": a1, "transfer_a3": a3, "transfer_a5": a5})
    return values


def threshold(folder, header=None):
    log = run(folder, "threshold.sp", build_deck("threshold.sp", vdd_setting(".param vdd=1.8"), header))
    return threshold_post.figures(log, folder / "threshold_tank.txt")


def trip_points(threshold):
    # a kept bit raises the swing onto the trip point, a cleared bit lowers it
    return {"threshold_rising": threshold["threshold_below_v"], "threshold_falling": threshold["threshold_above_v"]}


def write_parameters(folder, values):
    # one assignment a parameter, included by the model bench at compile time
    lines = ["// Generated by the model bench from block simulations at this corner"]
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"{name} = {value:.9e};")
    (folder / "model_parameters.svh").write_text("\n".join(lines) + "\n")


def run_model(folder, arguments, name="model"):
    # compile the model bench on the folder's parameters, run it, and keep its log as NAME.log
    vvp = folder / f"{name}.vvp"
    sources = [ROOT / "model" / "flex_tank_model.sv", ROOT / "rtl" / "amp_cal.sv", ROOT / "model" / "front_end_tb.sv"]
    print(f"compiling {vvp}", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp)] + [str(source) for source in sources], check=True)
    print(f"running {vvp} {' '.join(arguments)}", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RuntimeError(f"model run failed (exit {result.returncode}): {result.stdout[-400:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout
