# lpf4 datasheet (draft)

lpf4 is a fully differential fourth-order Butterworth Gm-C low-pass filter with fc = 200 MHz, built
from Nauta's six-inverter transconductor in IHP SG13G2 1.2 V CMOS, with power-down between bursts
(the shared *euclay — architecture of the IF channel filter*, §2). Its tuning supply is set by the
receiver's tuning loop through an on-chip replica. The figures at each point are those of the RC
extraction of the layout, in doc/lpf4_table.md, which names the sign-off run that made them. The
LEF and the Verilog-A model are open items (`signoff/pending`).

![lpf4 layout, 229.8 um x 79.0 um](lpf4_layout.png)

The layout (doc/lpf4_layout.png, written by `make picture` with euclay/picture.py) measures
229.8 µm × 79.0 µm. The 16 Gm cells stand in one row, the integrator capacitors above and below it,
the footer between the lower capacitors.

## Pins

| pin | direction | connection |
|---|---|---|
| inp, inn | input | signal input, DC level from vcm through the permitted input network |
| outp, outn | output | signal output, load 20–100 fF per side |
| rep_inp, rep_inn | input | the tuning replica's input, the receiver's reference, biased from vcm |
| rep_outp, rep_outn | output | the tuning replica's output, to the receiver's tuning loop, load 0–20 fF per side |
| vcm | output | the cells' trip level, loaded by DC bias resistors only |
| vtune | supply | supply of the cells, set by the receiver's tuning loop within 1.0–1.3 V |
| vdd | supply | 1.2 V logic supply of the power-down buffer (1.08–1.32 V) |
| pd | input | power-down from the vdd domain, asserted high |
| vss | ground | ground, substrate and taps |

The level of vcm over the corners is the vcm cell's output listed under the first table of
`study/results/vcm_keeper.md`.

## The tuning interface rule

The replica is powered down with the filter. A loop that kept locking while `pd` = 1 would see no
replica output and drive vtune to its clamp, and the filter would restart mistuned. The receiver
must therefore obey this rule:

1. The receiver's loop locks vtune with `pd` = 0.
2. From `pd` rising, the loop holds vtune, and it keeps holding it after release until the replica
   has settled.
3. Only then does the loop resume.

The hold time after release is the burst bench's `rep_tsettle_worst_ns` at its largest over the
nine points of the sign-off run. It is the time until the replica's output stays within 1 % of its
own operating point. The burst bench emulates a loop that obeys the rule. A loop that is in lock
before the first burst and holds vtune never moves it, and vtune stays at its locked value.

## The permitted input network

Each input is biased from the `vcm` pin through a resistor rb, and the signal is AC-coupled
through a capacitor cc, with a high-pass corner 1/(2π·rb·cc) of 1 MHz. The benches use the values
of `benches/lpf4/input_network.inc`. A DC differential input may be set by unequal bias returns.
No other load may go on `vcm`, and the pin draws no DC current from the network beyond gate
leakage.

In power-down a transmission gate cuts the vcm cell from the pin, and a keeper holds the pin at
the trip level. The coupling capacitors therefore stay charged near the trip level, and at tt, ss
and ff the filter settles within the startup limit after a power-down of any length (rows startup
and burst of doc/lpf4_table.md). At the skewed corners sf and fs the keeper's level differs from
the cells' trip level, and the start-up after a long power-down fails the startup limit.

## Power-down

When `pd` is asserted, a footer between the cells' local ground and `vss` stops the current of
every cell, and the outputs are held at vtune. The power-down current is the footer's leakage plus
the keeper's current (row ipd of doc/lpf4_table.md). At ff 125 °C it exceeds the 2 µA stretch bound.
