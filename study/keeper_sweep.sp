lpf4 keeper sweep: an operating point at each vtune from 0.95 V to 1.30 V, filter on, then off
.include ../benches/lpf4/dut.inc
Vpd  pd  0 0
Vip inp vcm dc 0 ac 0.5
Vin inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
op
let sw_high = v(vdd)
set sw_high = "$&sw_high"
set sw_ops = 1
foreach sw_pd 0 $sw_high
  alter vpd dc = $sw_pd
  set sw_vt = 0.95
  repeat 36
    alter vvt dc = $sw_vt
    op
    let sw_next = $sw_vt + 0.01
    set sw_vt = "$&sw_next"
    let sw_n = $sw_ops + 1
    set sw_ops = "$&sw_n"
  end
end
let sweep_ops = $sw_ops
print sweep_ops
rusage totiter
.endc
.end
