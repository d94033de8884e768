ibaqt func: 2, 10 and 50 pC hits, read back through the line of the 2 and 50 pC widths
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

* 2 pC hits 1.0 us plus 2.5 ns apart, so they land at four phases of the clock
xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=2 t0=1.5025u
xh3 pmt 0 qtc_hit q=2 t0=2.505u
xh4 pmt 0 qtc_hit q=2 t0=3.5075u
xh5 pmt 0 qtc_hit q=10 t0=4.5u
xh6 pmt 0 qtc_hit q=50 t0=5.5u

.control
save v(out_pin)
tran 5n 6.45u
wrdata out.txt v(out_pin)
.endc
.end
