ibaqt start-up after a dropout: VDD at 0 V for 2 us, then a 2 pC hit at the power-up time
* The channel starts settled, VDD falls and returns in 0.1 us, and RST_N is held from the start.
.include benches/include/channel.inc
.param held=27.7u
.include benches/include/clock_held.inc
.include benches/include/logic.inc

VSUP vsup 0 pwl(0 {vdd} 1u {vdd} 1.1u 0 3.1u 0 3.2u {vdd})
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=28.2u

.control
save v(out_pin)
tran 5n 29.15u 0 50n
wrdata out.txt v(out_pin)
.endc
.end
