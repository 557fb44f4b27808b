lpf4 burst bench: eight bursts, pd toggled every 1 us; start-up of each burst and the power-down current
* Architecture Table 2 (burst), Table 3 (ipd, stretch, also printed here); second review of the plan,
* cases 1 and 4. The filter is driven through the receiver's input network (input_network.inc), as
* in the startup bench, with +50 mV differential DC.
* The receiver's tuning loop (second review case 1, the tuning interface rule): the loop locks vtune
* with pd = 0 (tune.inc) and holds it from pd rising until the replica has settled after release.
* A loop that obeys the rule and is in lock before the first burst never moves: vvt stays at the
* locked value through every burst and power-down, which is what this bench applies. (A loop that
* kept locking while the replica is off would drive vtune to its clamp: the rule forbids it.) The
* replica's own settling after each release is printed (rep_tsettle_worst_ns): it is the hold time
* the rule asks of the receiver. The replica gets a 10 mV differential DC input for it (its DC gain
* is about 8: Gm over its damping cell and the output conductance of the two cells whose outputs its
* node carries), after the loop has locked.
* pd: high (off) from t = 0 (the transient's first point is the power-down state), then eight
* bursts of 1 us on and 1 us off, releases at 0.1, 2.1, ..., 14.1 us. Each burst is judged by the
* startup rule in its own window, release to release + 950 ns (post: benches/lpf4/burst_post.py).
* ipd_ua: supply current (vdd and vtune) averaged over the last 100 ns of each of the seven
* power-downs between bursts, the largest of the seven.
* Step: the breakpoints of burst_guide.inc every 0.5 ns to 24 ns after each release (the output
* settles 10 to 14 ns after it) and every 2 ns to 96 ns (the replica settles 38 ns after it at
* tt 27 C, 51 ns at ss 125 C), tmax 20 ns elsewhere; checked against a tenth of all three at
* tt 27 C (benches/lpf4/steps.md). Note that ngspice cuts its step to a tenth after each
* breakpoint, so the step within the guide is about a fifth of the breakpoints' spacing. A tmax of
* 1 ns everywhere read the settling instant 15.3 ns against 10.0 ns, and 5 ns without the guide
* read 62 ns. A tmax of 50 ns moved ipd_ua by 2.5 %.
.param tedge=0.1n

.include dut.inc
Vpd  pd  0 dc 0 pwl(0 {vdd} 100n {vdd} {100n+tedge} 0 1100n 0 {1100n+tedge} {vdd} 2100n {vdd} {2100n+tedge} 0 3100n 0 {3100n+tedge} {vdd} 4100n {vdd} {4100n+tedge} 0 5100n 0 {5100n+tedge} {vdd} 6100n {vdd} {6100n+tedge} 0 7100n 0 {7100n+tedge} {vdd} 8100n {vdd} {8100n+tedge} 0 9100n 0 {9100n+tedge} {vdd} 10100n {vdd} {10100n+tedge} 0 11100n 0 {11100n+tedge} {vdd} 12100n {vdd} {12100n+tedge} 0 13100n 0 {13100n+tedge} {vdd} 14100n {vdd} {14100n+tedge} 0 15100n 0 {15100n+tedge} {vdd})
.include input_network.inc
.include burst_guide.inc

.control
set num_threads=1
.include tune.inc
alter vrp dc = 5m
alter vrn dc = -5m
op
let vd_op_mv = v(outp,outn)*1e3
let rep_op_mv = v(rep_outp,rep_outn)*1e3
let pd_high_v = v(vdd)
print vd_op_mv rep_op_mv pd_high_v
tran 0.1n 15.1u 0 20n
let vd = v(outp,outn)
let vrep = v(rep_outp,rep_outn)
let isup = -(i(vvt) + i(vvdd))
wrdata lpf4_burst.txt v(pd) vd
wrdata lpf4_burst_rep.txt v(pd) vrep
* ipd: the seven power-downs between bursts end at the releases 2.1 ... 14.1 us
let ipd_ua = 0
let k = 1
repeat 7
  let t2 = 0.1e-6 + 2e-6*k
  let t1 = t2 - 100e-9
  set t1s = "$&t1"
  set t2s = "$&t2"
  meas tran ipd_k avg isup from=$t1s to=$t2s
  if ipd_k*1e6 > ipd_ua
    let ipd_ua = ipd_k*1e6
  end
  let k = k + 1
end
print ipd_ua
.endc
.end
