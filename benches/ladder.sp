ibaqt ladder: CAL steps from 1 to 8 pC in test mode
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VSTROBE strobe_pin 0 0

* test mode from 0.3 us, 50 ohm and 1 ns edges
VTESTS test_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
RTEST test_s test_pin 50

* CAL rests at 1 V and falls by 125 mV a pC, which pulls the charge out of IN as the
* anode does. One step each 1.25 us, 15 ns edges, back up after the conversion.
.subckt qtc_calstep p n q=1 t0=1u
VSTEP p n pwl(0 0 {t0} 0 {t0+15n} {-q*0.125} {t0+0.8u} {-q*0.125} {t0+0.815u} 0)
.ends
VCALREST cal_s cal_r 1
xc1 cal_r c1 qtc_calstep q=1 t0=1u
xc2 c1 c2 qtc_calstep q=2 t0=2.25u
xc3 c2 c3 qtc_calstep q=3 t0=3.5u
xc4 c3 c4 qtc_calstep q=4 t0=4.75u
xc5 c4 c5 qtc_calstep q=5 t0=6u
xc6 c5 c6 qtc_calstep q=6 t0=7.25u
xc7 c6 c7 qtc_calstep q=7 t0=8.5u
xc8 c7 0 qtc_calstep q=8 t0=9.75u
RCAL cal_s cal_pin 50

.control
save v(out_pin)
tran 5n 11u
wrdata out.txt v(out_pin)
.endc
.end
