ibaqt armstep: current into Cint that changes at ARM, from two operating points
* The channel comes from the same include as in the transistor benches, so that a mismatch
* sample here draws the same devices as the func bench's sample under the same seed.
.include benches/include/channel.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0
IPMT pmt 0 0

* channel idle: the reset holds Cint
VREL release_d 0 0
VARM arm_d 0 0
VCALEN calen_d 0 0
VOUT out_d 0 0

* Cint forced to VSTART, so that the reset amplifier sits where it rests, and its current sensed
EHOLD hold 0 xdut.vstart 0 1
VSENSE hold xdut.cint 0

.control
op
let vin = v(xdut.lpf_out) - v(vmid_pin)
set cint_low = "$&i(vsense)"
set vin_low = "$&vin"
let supply = v(vdd_pin)
set supply = "$&supply"
alter @varm[dc] = $supply
op
let step_ua = 1e6*(i(vsense) - $cint_low)
let vin_mv = 1e3*$vin_low
print step_ua vin_mv
.endc
.end
