# halved_signal_pmos: hand calculation

Site (architecture §1, planted-fault table): the PMOS of one signal inverter of section 1's Gm1;
here XMP1 (INV1, inp -> outn) of Xs1g1, at half its width (patch made by
tests/faults/make_fault_patches.py).

By eq. 1 the cell's Gm is the mean of its two signal inverters' gm, each gmn + gmp. At tt, 27 C,
at the loop's vtune, the operating point of the healthy schematic gives for INV1 of Xs1g1
gmp = 0.459 mS, gmn = 0.781 mS, so gmp / (gmn + gmp) = 0.3702 (ngspice op of benches/lpf4/fc_check.sp
with the device gm printed, on build/netlist/lpf4.spice, 2026-12-25). Halving the width at the same
bias halves gmp:

    INV1: 1 - 0.3702/2 = 0.815 of its gm;   Gm1 = (0.815 + 1)/2 = 0.907 of Gm
    DC gain of section 1 = Gm1/Gm3 = 0.907:  20 log10 0.907 = **-0.84 dB**

on top of the healthy error (the healthy filter's gain at 1 MHz spans about -0.19 ... +0.17 dB over
the nine points on the extracted layout; butter_dev at most 0.33 dB, doc/lpf4_table.md). Where the
healthy gain is low, the fault puts the gain near -1.0 dB and butter_dev near its 1.0 dB limit;
where it is high, near -0.66 dB. The row
butter_dev catches it only where the healthy error and the fault add up past 1.0 dB: at risk, as
the architecture says (its estimate: -1.0 dB). If the sign-off run does not catch it, it stays a
listed miss in signoff/pending with its figure.
