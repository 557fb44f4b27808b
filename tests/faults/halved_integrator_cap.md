# halved_integrator_cap: hand calculation

Site (architecture §1, planted-fault table): C2, the second integrator of one section; here node
s1b of section 1, both cap_cmim of the node at half their capacitance (patch made by
tests/faults/make_fault_patches.py from design/lpf4_sizes.toml as committed).

The tuning replica has its own integrator, so the loop settles to the same vtune and every Gm is
unchanged; only C2 of section 1 falls. Per section (eq. 3, with C1 = C2 = C):
w0 = Gm / sqrt(C1 C2), Q = (Gm / Gq) sqrt(C1 / C2). The node keeps its device and wiring capacitance c_par,
p = c_par / c_side = 0.1229 (design/lpf4_sizes.toml, [node.s1b]), so

    C2' / C2 = p + (1 - p)/2 = 0.1229 + 0.4386 = 0.5614
    section 1:  w0 x 1/sqrt(0.5614) = x 1.335,   Q1 0.5412 -> 0.5412 x 1.335 = 0.722

The fourth-order response with section 1 so changed and section 2 as designed (the ideal
transfer functions of eq. 3, numpy/scipy, fc as Table 2 defines it) has its -3 dB point at
248.0 MHz against 199.9 MHz: **fc +24.1 %** (+28.4 % with C2 halved outright, p = 0). The design
review's R4 gives +22 to +31 % for this site. The healthy fc lies at 191.7-204.0 MHz at the nine
points on the extracted layout (doc/lpf4_table.md); +24.1 % puts it at 238-253 MHz, over the row's
220 MHz at every point, so the row fc must fail. The halved MIMs are drawn as the sizing draws a
MIM of that value, 4 x 4 units in place of 6 x 6. The ac bench's sweep
ends at 2.51 GHz, past 4 fc of the faulty filter, so the fault is measured and not left as a run
that gives no value.

Made with: the formulas above and `scipy.signal.freqs` on the two biquads, with p of the committed
sizes, on 2026-12-25.
