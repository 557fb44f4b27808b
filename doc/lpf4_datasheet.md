# lpf4 — datasheet (draft)

A draft, at schematic level: the layout, the extracted figures, the LEF and the Verilog-A model do
not exist yet (`signoff/pending`). It states how a receiver must drive the block; the
per-point figures are `docs/lpf4_table.md`, generated from the sign-off run named there, and the
time-domain figures below name the run that made them.

Fully differential fourth-order Butterworth Gm-C low-pass, fc = 200 MHz, built from Nauta's
six-inverter transconductor (the shared *euclay — architecture of the IF channel filter*, §2),
IHP SG13G2 1.2 V CMOS, with power-down between bursts.

## Pins

| pin | direction | what |
|---|---|---|
| inp, inn | in | signal input; DC level from vcm through the permitted input network (below) |
| outp, outn | out | signal output; load 20–100 fF per side |
| rep_inp, rep_inn | in | the tuning replica's input (the receiver's reference tone, biased from vcm) |
| rep_outp, rep_outn | out | the tuning replica's output, to the receiver's tuning loop; load 0–20 fF per side |
| vcm | out | the cells' trip level (about 0.50–0.65 V over the corners); only DC bias resistors may load it |
| vtune | supply in | the cells' supply, set by the receiver's tuning loop, 1.0–1.3 V |
| vdd | supply in | 1.2 V logic supply of the power-down buffer (1.08–1.32 V) |
| pd | in | power-down, from the vdd domain: high = off |
| vss | ground | ground, substrate and taps |

## The tuning interface rule (second review of the plan, case 1)

The replica is powered down with the filter. A loop that kept locking while `pd` = 1 would see no
replica output and drive vtune to its clamp, and the filter would restart mistuned. So:

1. The receiver's loop locks vtune with `pd` = 0.
2. From `pd` rising, it holds vtune, and it keeps holding it after release until the replica has
   settled. That takes at most 51 ns after release: the burst bench's `rep_tsettle_worst_ns`, the
   replica's output within 1 % of its own operating point, 30.7–50.7 ns at the nine points in the
   lpf4 sign-off run of 2026-12-24 (docs/lpf4.md §9).
3. Only then does the loop resume.

The burst bench emulates a loop that obeys the rule. A loop that is in lock before the first burst
and holds vtune never moves it, so vtune stays at its locked value.

## The permitted input network (second review of the plan, case 4)

- Each input is biased from the `vcm` pin through a resistor rb.
- The signal is AC-coupled through cc, with a high-pass corner 1/(2π·rb·cc) of 1 MHz. The benches
  use cc = 2 pF and rb = 79.6 kΩ per side (`benches/lpf4/input_network.inc`).
- A DC differential input may be set by unequal bias returns; the benches apply ±25 mV.
- No other load may go on `vcm`. The pin draws no DC current from the network beyond gate leakage.

**In power-down:**

- The vcm cell is cut from the pin by a transmission gate.
- A keeper (stacked copies of the cell's inverters, about 1.2 µA at tt 27 °C) holds the pin within
  −2.7 … +0.9 mV of the vcm cell's active level at the nine points (`study/results/vcm_keeper.md`).
- The coupling capacitors therefore stay charged near the trip level. The filter is back within
  1 % at most 14.9 ns after a power-down of any length: 9.1–14.9 ns at the nine points in the
  startup and burst benches of the lpf4 sign-off run of 2026-12-24 (docs/lpf4.md §9).
- Without the keeper, vcm rose to vtune in power-down and the network took 575–719 ns to recover
  at tt (docs/lpf4.md §9).

## Power-down

- `pd` high stops every cell's current with a footer between their local ground and vss.
- The outputs are held at vtune while off.
- The power-down current is the footer's leakage plus the vcm keeper's current. At 125 °C it
  exceeds the 2 µA stretch bound; see `docs/lpf4_table.md` (pd bench) and docs/lpf4.md §9.
