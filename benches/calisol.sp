ibaqt calisol: a 1 V step on CAL with test mode off inside the gate of a 2 pC hit, then TEST rising inside another
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VSTROBE strobe_pin 0 0

* CAL 1 V up 0.1 us into the third hit and down 0.1 us into the fourth, 1 ns edges
VCALS cal_s 0 pwl(0 0 2.6u 0 2.601u 1 3.6u 1 3.601u 0)
RCAL cal_s cal_pin 50

* TEST rising 0.3 us into the last hit, 1 ns edge
VTESTS test_s 0 pwl(0 0 4.8u 0 4.801u {vdd})
RTEST test_s test_pin 50

* The first 2 pC hit is the reference and the last is the TEST edge's; the readout
* takes them by their order.
xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.5u
xh3 pmt 0 qtc_hit q=2 t0=2.5u
xh4 pmt 0 qtc_hit q=2 t0=3.5u
xh5 pmt 0 qtc_hit q=2 t0=4.5u

.control
save v(out_pin)
tran 5n 5.15u
wrdata out.txt v(out_pin)
.endc
.end
