cmim bench: small-signal capacitance of one cap_cmim of w_um x l_um, against euclay's cmim_c
* The kit's cap_cmim (PLUS = top plate, MINUS = bottom plate) driven by 1 V AC at f_hz, MINUS
* grounded: C = Im(I)/(2 pi f V), with I the current that the source pushes into PLUS.
* Parameters: w_um, l_um (the unit's size); one point at 1 MHz. Models (the corner's cornerCAP section) and .temp
* come from the runner (euclay.ngspice, as signoff composes a bench); this deck holds none of them.
* The model's series resistance (55 mOhm) shifts C by (2 pi f R C)^2, under 1e-12 at 1 MHz.

.param w_um=12.96 l_um=12.96

Vp  p  0 dc 0 ac 1
xc  p  0 cap_cmim w={w_um*1e-6} l={l_um*1e-6}

.control
set num_threads=1
ac lin 1 1e6 1e6
* acdiff = 0 only if this ac made the current plot
strcmp acdiff $curplot ac1
if $acdiff = 0
  let c_ff = -imag(i(vp))/(2*pi*real(frequency))*1e15
  print c_ff
end
.endc
.end
