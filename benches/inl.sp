ibaqt inl: width against charge from 0.5 to 50 pC
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=0.5 t0=0.5u
xh2 pmt 0 qtc_hit q=1 t0=1.5u
xh3 pmt 0 qtc_hit q=2 t0=2.5u
xh4 pmt 0 qtc_hit q=5 t0=3.5u
xh5 pmt 0 qtc_hit q=10 t0=4.5u
xh6 pmt 0 qtc_hit q=20 t0=5.5u
xh7 pmt 0 qtc_hit q=35 t0=6.5u
xh8 pmt 0 qtc_hit q=50 t0=7.5u

.control
save v(out_pin)
tran 5n 8.45u
wrdata out.txt v(out_pin)
.endc
.end
