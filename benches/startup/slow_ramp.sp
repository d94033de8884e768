ibaqt start-up after a 20 us supply ramp from 0 V: a 2 pC hit at the power-up time
.include benches/include/channel.inc
.param held=44.6u
.include benches/include/clock_held.inc
.include benches/include/logic.inc

VSUP vsup 0 pwl(0 0 0.1u 0 20.1u {vdd})
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=45.1u

.control
save v(out_pin)
tran 5n 46.05u 0 50n
wrdata out.txt v(out_pin)
.endc
.end
