#!/usr/bin/env python3
"""Ideal-filter checks: fc with one C2 25 % high, a second-order filter against the fourth, and the DC gain spread."""

import numpy as np
from scipy import signal

FC = 200e6
W0 = 2 * np.pi * FC
Q1, Q2 = 1 / (2 * np.cos(np.pi / 8)), 1 / (2 * np.cos(3 * np.pi / 8))


def biquad(w0, q, c2_scale=1.0):
    """H = Gm1 Gm2 / (s^2 C1 C2 + s C2 Gq + Gm2 Gm3) with Gm = C = 1 at w0 = 1, C2 scaled."""
    gm, c1, c2, gq = w0, 1.0, c2_scale, w0 / q
    return [gm * gm], [c1 * c2, c2 * gq, gm * gm]


def cascade(*sections):
    num, den = [1.0], [1.0]
    for b, a in sections:
        num, den = np.polymul(num, b), np.polymul(den, a)
    return num, den


def gain_db(num, den, f):
    _, h = signal.freqs(num, den, worN=2 * np.pi * np.atleast_1d(f))
    return 20 * np.log10(np.abs(h))


def f3db(num, den):
    f = np.linspace(50e6, 300e6, 250001)
    g = gain_db(num, den, f) - gain_db(num, den, 1e3)[0]
    return f[np.argmax(g < -3.0103)]


def main():
    nominal = cascade(biquad(W0, Q1), biquad(W0, Q2))
    loaded = cascade(biquad(W0, Q1), biquad(W0, Q2, c2_scale=1.25))
    print(f"case2_fc_nominal_mhz = {f3db(*nominal) / 1e6:.2f}")
    print(f"case2_fc_c2_plus25pct_mhz = {f3db(*loaded) / 1e6:.2f}")
    second = signal.butter(2, W0, analog=True)
    fourth = signal.butter(4, W0, analog=True)
    f = np.logspace(3, np.log10(0.8 * FC), 500)
    dev = np.max(np.abs(gain_db(*second, f) - gain_db(*fourth, f)))
    print(f"case3_second_order_butter_dev_db = {dev:.2f}")
    print(f"case3_rejection_400mhz_second_db = {-gain_db(*second, 2 * FC)[0]:.1f}")
    print(f"case3_rejection_400mhz_fourth_db = {-gain_db(*fourth, 2 * FC)[0]:.1f}")
    sigma_cell = 0.015
    sigma_gain = np.sqrt(4) * sigma_cell      # DC gain = (Gm1/Gm3)^2 over two sections: four cells
    print(f"case5_gain_sigma_pct = {sigma_gain * 100:.2f}")
    print(f"case5_gain_3sigma_db = {20 * np.log10(1 + 3 * sigma_gain):.2f}")


if __name__ == "__main__":
    main()
