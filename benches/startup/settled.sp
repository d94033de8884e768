ibaqt start-up reference: 2 and 10 pC hits on the channel started from its operating point
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.5u

.control
save v(out_pin)
tran 5n 2.15u 0 50n
wrdata out.txt v(out_pin)
.endc
.end
