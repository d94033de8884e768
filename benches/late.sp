ibaqt late: a 50 pC hit 430 ns after a 2 pC hit, past its gate
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.7u
xh3 pmt 0 qtc_hit q=2 t0=2.9u
xh4 pmt 0 qtc_hit q=50 t0=3.33u
xh5 pmt 0 qtc_hit q=2 t0=4.5u

.control
save v(out_pin)
tran 0.2n 5.5u
wrdata out.txt v(out_pin)
.endc
.end
