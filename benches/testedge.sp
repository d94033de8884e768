ibaqt testedge: TEST rising 0.3 us into a 2 pC conversion
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

* test mode from 3.2 us on, 1 ns edge through 50 ohm
VTESTS test_s 0 pwl(0 0 3.2u 0 3.201u {vdd})
RTEST test_s test_pin 50

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.7u
xh3 pmt 0 qtc_hit q=2 t0=2.9u

.control
save v(out_pin)
tran 0.2n 4.4u
wrdata out.txt v(out_pin)
.endc
.end
