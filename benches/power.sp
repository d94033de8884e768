ibaqt power: every supply and bias pin, clock running, hits at 1 MHz
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=1u
xh2 pmt 0 qtc_hit q=10 t0=2u
xh3 pmt 0 qtc_hit q=50 t0=3u
xh4 pmt 0 qtc_hit q=2 t0=4u

.control
save v(out_pin) i(vsup) v(vsup) i(vmids) v(vmid_s) i(vths) v(vth_s) v(iref_pin)
tran 5n 5u
wrdata out.txt v(out_pin)
let pw_vsup = i(vsup)*v(vsup)
let pw_vmid = i(vmids)*v(vmid_s)
let pw_vth = i(vths)*(v(vth_s)-v(vmid_s))
let pw_iref = 10u*v(iref_pin)
meas tran p_vsup avg pw_vsup from=1u to=5u
meas tran p_vmid avg pw_vmid from=1u to=5u
meas tran p_vth avg pw_vth from=1u to=5u
meas tran p_iref avg pw_iref from=1u to=5u
.endc
.end
