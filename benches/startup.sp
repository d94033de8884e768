ibaqt startup: supply ramp, then 2, 10 and 2 pC hits
* The first hit comes 1.4 us after the ramp, because a conversion that the ramp itself
* starts runs to the window bound and keeps the channel busy until about 2.1 us.
.include benches/include/channel.inc
.include benches/include/logic.inc

* 1 us ramp from zero
VSUP vsup 0 pwl(0 0 0.1u 0 1.1u {vdd})
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=2.5u
xh2 pmt 0 qtc_hit q=10 t0=3.7u
xh3 pmt 0 qtc_hit q=2 t0=4.9u

.control
save v(out_pin)
tran 0.2n 6u
wrdata out.txt v(out_pin)
.endc
.end
