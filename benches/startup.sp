ibaqt startup: supply ramp, then 2, 10 and 2 pC hits
* The first hit comes 2.9 us after the ramp. A conversion that the ramp itself starts runs
* to the window bound and keeps the channel busy until about 2.1 us, and VREF's reservoir
* settles with a 0.45 us time constant.
.include benches/include/channel.inc
.include benches/include/logic.inc

* 1 us ramp from zero
VSUP vsup 0 pwl(0 0 0.1u 0 1.1u {vdd})
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=4u
xh2 pmt 0 qtc_hit q=10 t0=5.2u
xh3 pmt 0 qtc_hit q=2 t0=6.4u

.control
save v(out_pin)
tran 0.2n 7.4u
wrdata out.txt v(out_pin)
.endc
.end
