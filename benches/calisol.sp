ibaqt calisol: a 1 V step on CAL with test mode off, inside the gate of a 2 pC hit
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0

* 1 V up, then down, 1 ns edges, through 50 ohm
VCALS cal_s 0 pwl(0 0 2.8u 0 2.801u 1 4.0u 1 4.001u 0)
RCAL cal_s cal_pin 50

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.6u
xh3 pmt 0 qtc_hit q=2 t0=2.7u
xh4 pmt 0 qtc_hit q=2 t0=3.9u

.control
save v(out_pin)
tran 0.2n 5u
wrdata out.txt v(out_pin)
.endc
.end
