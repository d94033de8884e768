ibaqt startup: 1 us supply ramp from 0 V, then 2, 10 and 2 pC hits from the power-up time
* The power-up time is 25 us from the end of the ramp, so the first hit comes at 26.1 us.
.include benches/include/channel.inc
.param held=25.6u
.include benches/include/clock_held.inc
.include benches/include/logic.inc

VSUP vsup 0 pwl(0 0 0.1u 0 1.1u {vdd})
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=26.1u
xh2 pmt 0 qtc_hit q=10 t0=27.1u
xh3 pmt 0 qtc_hit q=2 t0=28.1u

.control
save v(out_pin)
tran 5n 29.05u 0 50n
wrdata out.txt v(out_pin)
.endc
.end
