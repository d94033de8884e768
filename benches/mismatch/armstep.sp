ibaqt armstep: current into Cint that changes at ARM, from two operating points
.include circuits/qtc_channel.spice
.include benches/include/pins.inc
.option abstol=1e-15 vntol=1e-9

VSUP vdd_pin 0 {vdd}

* PMT at rest
IPMT pmt 0 0
CPMT pmt 0 5p
LPMT pmt in_pin 1n

* pins at rest
VCAL cal_s 0 0
RCAL cal_s cal_pin 50
COUT out_pin 0 50f

* channel idle: the offset correction tracks and the reset holds Cint
VREL release_d 0 0
VARM arm_d 0 0
VCALEN calen_d 0 0
VOUT out_d 0 0

XDUT vdd_pin 0 in_pin vmid_pin vth_pin cal_pin iref_pin out_pin
+ disc_d below_d out_d release_d arm_d calen_d qtc_channel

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
let vin = v(xdut.lpf_out) - v(vmid_pin)
let step_ua = 1e6*(i(vsense) - $cint_low)
let vin_mv = 1e3*$vin_low
print step_ua vin_mv
.endc
.end
