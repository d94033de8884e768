ibaqt psrr: 20 mVpp 50 MHz square ripple on VDD through 1 ohm and 1 nH
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

* ripple from 2.3 us on, 1 ns edges
* VSTEP lowers the base by half the swing as the ripple starts, so the supply's mean stays
* at the corner's VDD before and during the ripple, and the bench sees no DC step.
VSUPDC vsup_base 0 {vdd}
VSTEP vsup_dc vsup_base pulse(0 -10m 2.3u 1n 1n 10 20)
VSUP vsup vsup_dc pulse(0 20m 2.3u 1n 1n 9n 20n)
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

* clean 2 and 10 pC hits, then 2 pC hits 5 ns apart in ripple phase
xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.5u
xh3 pmt 0 qtc_hit q=2 t0=2.5u
xh4 pmt 0 qtc_hit q=2 t0=3.505u
xh5 pmt 0 qtc_hit q=2 t0=4.51u
xh6 pmt 0 qtc_hit q=2 t0=5.515u

.control
save v(out_pin)
tran 5n 6.6u
wrdata out.txt v(out_pin)
.endc
.end
