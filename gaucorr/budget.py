# ----------------------------------------------------------------------
# budget.py  error, noise and loop budget of the channel
# ----------------------------------------------------------------------
"""Sets the device figures of the CTIA from its equations. Run as
python3 -m gaucorr.budget; every size in spice/ names the quantity here
that set it."""

import math

import numpy as np

from . import codes, noise

BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------
# requirements and plan figures
# ----------------------------------------------------------------------
VDD_MIN = 1.62
VCM_RATIO = 0.52
FULL_SCALE = 50e-9
INTEGRATION = 1.0e-6
WINDOW = noise.WINDOW
TICK = 62.5e-9
RESET_TICKS = 15
HOT_TEMP_K = 273.15 + 85

GAIN_RANGE = 0.5             # V a side over which the OTA keeps its gain
GAIN_MIN_DB = 70.0
GBW = 25e6                   # OTA unity-gain frequency with its load
PHASE_MARGIN_MIN = 55.0

C_DETECTOR = 500e-15         # each terminal to ground
C_PARASITIC = 1.6e-12        # pair, switches and bus wire per side
C_FEEDBACK = 1.6e-12         # 16 units of 100 fF
C_SAMPLE = 1.0e-12           # C_R and C_S
C_OUTPUT_WIRE = 50e-15
CAP_LOW = 0.89               # cap_mim_m3_1 area capacitance at cap low
R_RESET = 69.6e3             # res_high_po, 50 to 100 kOhm window

GM_OVER_ID_PAIR = 21.0       # weak inversion input pair
CTIA_NOISE_TARGET = 0.40e-3
NOISE_LIMIT = 0.8e-3

# Total CTIA noise after CDS over the input pair's channel noise alone,
# (8/3) kT / (beta Cc). Taken from the noise bench at tt and 85 C
# (0.374 mV with Cc 4.4 pF), so it holds the loads, cascodes, second
# stage, CMFB and the tracking gate of C_S.
NOISE_EXCESS = 6.6


def cells_per_side():
    return codes.peak_cells()


def charge_and_swing():
    peak = cells_per_side() * FULL_SCALE
    charge = peak * INTEGRATION
    swing = charge / C_FEEDBACK
    pedestal = peak * R_RESET
    worst = charge / (C_FEEDBACK * CAP_LOW) + pedestal
    return {
        "cells pushing one way, most": cells_per_side(),
        "peak charge per side (fC)": charge * 1e15,
        "swing per side at tick 16 (V)": swing,
        "reset pedestal I R (mV)": pedestal * 1e3,
        "worst swing, cap low (V)": worst,
        "gain range required (V)": GAIN_RANGE,
        "vcm at 1.62 V (V)": VCM_RATIO * VDD_MIN,
    }


def input_capacitance():
    return codes.CELLS * C_DETECTOR + C_PARASITIC


def feedback_factor():
    return C_FEEDBACK / (C_FEEDBACK + input_capacitance())


def loop():
    beta = feedback_factor()
    crossover = beta * GBW
    zero = 1 / (2 * math.pi * R_RESET * C_FEEDBACK)
    pole = 1 / (2 * math.pi * R_RESET * (C_FEEDBACK + input_capacitance()))
    lag = math.degrees(math.atan(crossover / pole) - math.atan(crossover / zero))
    needed = PHASE_MARGIN_MIN + lag
    second_pole = crossover / math.tan(math.radians(90 - needed))
    load = C_SAMPLE + C_FEEDBACK * input_capacitance() / (C_FEEDBACK + input_capacitance()) + C_OUTPUT_WIRE
    return {
        "input capacitance per side (pF)": input_capacitance() * 1e12,
        "feedback factor beta": beta,
        "gain error 1/(beta A) at 70 dB (%)": 100 / (beta * 10 ** (GAIN_MIN_DB / 20)),
        "loop crossover (MHz)": crossover / 1e6,
        "loop time constant (ns)": 1e9 / (2 * math.pi * crossover),
        "reset doublet pole, zero (MHz)": f"{pole / 1e6:.3f}, {zero / 1e6:.3f}",
        "reset-phase lag at crossover (deg)": lag,
        "integrating-phase margin needed (deg)": needed,
        "second pole needed (MHz)": second_pole / 1e6,
        "second-stage load (pF)": load * 1e12,
        "gm2 needed (uS)": 2 * math.pi * second_pole * load * 1e6,
        "reset time constant R Cf (ns)": R_RESET * C_FEEDBACK * 1e9,
        "reset settling, time constants": RESET_TICKS * TICK / (R_RESET * C_FEEDBACK),
    }


def ctia_noise_after_cds(miller):
    """CTIA noise after CDS for a Miller capacitor; with GBW = gm1 / (2 pi Cc)
    the noise bandwidth and gm1 cancel, so Cc alone sets it."""
    channel = (8 / 3) * BOLTZMANN * HOT_TEMP_K / (feedback_factor() * miller)
    return math.sqrt(NOISE_EXCESS * channel)


def first_stage():
    miller = 1e-12 * (ctia_noise_after_cds(1e-12) / CTIA_NOISE_TARGET) ** 2
    gm1 = 2 * math.pi * GBW * miller
    current = gm1 / GM_OVER_ID_PAIR
    return {
        "CTIA noise target after CDS (mV)": CTIA_NOISE_TARGET * 1e3,
        "Miller capacitor Cc needed (pF)": miller * 1e12,
        "gm1 per side for 25 MHz (uS)": gm1 * 1e6,
        "pair current per side (uA)": current * 1e6,
        "tail current (uA)": 2 * current * 1e6,
        "noise with Cc 4.4 pF as built (mV)": ctia_noise_after_cds(4.4e-12) * 1e3,
    }


def noise_total():
    ktc = math.sqrt(4 * BOLTZMANN * HOT_TEMP_K / C_SAMPLE)
    total = math.hypot(CTIA_NOISE_TARGET, ktc)
    full_scale = 2 * FULL_SCALE * WINDOW / C_FEEDBACK
    return {
        "cell full scale per chip, differential (mV)": full_scale * 1e3,
        "CTIA thermal and flicker after CDS (mV)": CTIA_NOISE_TARGET * 1e3,
        "sampled kT/C of C_R and C_S (mV)": ktc * 1e3,
        "total after CDS (mV)": total * 1e3,
        "limit (mV)": NOISE_LIMIT * 1e3,
        "decoded SNR (dB)": noise.snr_db(full_scale, total),
    }


def error_budget():
    beta = feedback_factor()
    gain_error = 100 / (beta * 10 ** (GAIN_MIN_DB / 20))
    rows = {
        "integrator gain change over the swing": gain_error,
        "signal-dependent injection of shr and shs": 0.15,
        "C_R reconnection kick": 0.05,
        "output common-mode shift of the CMFB": 0.08,
        "cell switch leakage and on-resistance drop": 0.05,
        "bus disturbance at the code change": 0.05,
        "reset remainder, removed by CDS": 0.02,
    }
    rows["total (limit 1% tt, 2% every corner)"] = sum(rows.values())
    return rows


def show(title, rows):
    print(title)
    print("-" * len(title))
    for name, value in rows.items():
        text = f"{value:.4g}" if isinstance(value, (float, np.floating)) else str(value)
        print(f"  {name:<46} {text:>14}")
    print()


def main():
    show("1 Charge and swing", charge_and_swing())
    show("2 Loop", loop())
    show("3 First stage", first_stage())
    show("4 Noise and SNR at 85 C", noise_total())
    show("5 Decoding error, % of full scale", error_budget())


if __name__ == "__main__":
    main()
