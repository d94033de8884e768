ibaqt ladder: a STROBE pedestal, then CAL steps from 1 to 8 pC in test mode
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}

* test mode from 0.3 us, 50 ohm and 1 ns edges
VTESTS test_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
RTEST test_s test_pin 50

* STROBE gives the pedestal, a conversion with no charge. The channel takes it once it is
* ready again, about 0.85 us, 500 ns after CALEN has followed TEST. STROBE rises once and
* stays high, because a falling edge inside its own conversion would only add a supply step.
* The channel is ready for the ladder about 1.56 us at typical, and by 1.7 us for a W0 up to
* about 630 ns.
.subckt qtc_strobe p n t0=0.9u
VEDGE p n pwl(0 0 {t0} 0 {t0+1n} {vdd})
.ends
xs1 strobe_s 0 qtc_strobe t0=0.9u
RSTROBE strobe_s strobe_pin 50

* CAL rests at 1 V and falls by 125 mV a pC, which pulls the charge out of IN as the
* anode does. One step each 1.25 us, 15 ns edges, back up after the conversion.
.subckt qtc_calstep p n q=1 t0=1u
VSTEP p n pwl(0 0 {t0} 0 {t0+15n} {-q*0.125} {t0+0.8u} {-q*0.125} {t0+0.815u} 0)
.ends
VCALREST cal_s cal_r 1
xc1 cal_r c1 qtc_calstep q=1 t0=1.7u
xc2 c1 c2 qtc_calstep q=2 t0=2.95u
xc3 c2 c3 qtc_calstep q=3 t0=4.2u
xc4 c3 c4 qtc_calstep q=4 t0=5.45u
xc5 c4 c5 qtc_calstep q=5 t0=6.7u
xc6 c5 c6 qtc_calstep q=6 t0=7.95u
xc7 c6 c7 qtc_calstep q=7 t0=9.2u
xc8 c7 0 qtc_calstep q=8 t0=10.45u
RCAL cal_s cal_pin 50

* The record ends 0.15 us after the last step starts back up, long enough for a false
* pulse from that edge to show.
.control
save v(out_pin)
tran 5n 11.4u
wrdata out.txt v(out_pin)
.endc
.end
