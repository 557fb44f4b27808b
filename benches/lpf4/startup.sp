lpf4 startup bench: power-down release to the differential output within 1 % of its .op value
* Architecture Table 2 (startup); second review of the plan, case 4 (the permitted input network).
* The filter is driven through the receiver's input network (input_network.inc: inputs biased from
* the vcm pin through resistors, AC-coupled, 1 MHz corner; +50 mV differential DC as +-25 mV on the
* two bias returns). vtune: locked by the receiver's loop with pd = 0 (tune.inc) and held over
* power-down. Reference vd_op: a .op at pd = 0, same vtune, same input. Then a transient from the
* power-down state (the .op of the transient's first point has pd = vdd: a power-down of any
* length), pd falling at trel. The deck writes t, v(pd), v(outp,outn); the post
* (benches/lpf4/startup_post.py, euclay/measure/settle.py) prints tsettle_ns.
* Step: the breakpoints of startup_guide.inc every 0.5 ns to 24 ns after the release and every 2 ns
* to 96 ns, tmax 20 ns elsewhere, as in the burst bench; checked against a tenth of all three at
* tt 27 C (benches/lpf4/steps.md). A tmax of 1 ns everywhere read the settling instant 15.3 ns
* against 10.0 ns, and 5 ns without the guide read 62 ns.
.param trel=100n tedge=0.1n

.include dut.inc
Vpd  pd  0 dc 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
.include input_network.inc
.include startup_guide.inc

.control
set num_threads=1
.include tune.inc
op
let vd_op_mv = v(outp,outn)*1e3
let vin_op_mv = v(inp,inn)*1e3
let pd_high_v = v(vdd)
print vd_op_mv vin_op_mv pd_high_v
tran 0.1n 1.1u 0 20n
let vd = v(outp,outn)
wrdata lpf4_startup.txt v(pd) vd
.endc
.end
