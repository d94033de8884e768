ibaqt pileup: 2 pC hits after a 50 pC hit, after a late hit and after an overload
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

* isolated reference, then a 2 pC hit 1.0 us after a 50 pC hit
xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=50 t0=1.5u
xh3 pmt 0 qtc_hit q=2 t0=2.5u

* a 50 pC hit, then a 2 pC hit 10 ns after the channel is ready again
xh4 pmt 0 qtc_hit q=50 t0=3.5u

* a 50 pC hit 430 ns into a 2 pC conversion, past its gate
xh5 pmt 0 qtc_hit q=2 t0=5.5u
xh6 pmt 0 qtc_hit q=50 t0=5.93u

* ten times full scale, then a 2 pC hit 1.0 us later
xh7 pmt 0 qtc_hit q=500 t0=7.0u
xh8 pmt 0 qtc_hit q=2 t0=8.0u

* The ready-time hit starts 110 ns after ARM falls at the end of the second 50 pC
* conversion, which is 10 ns after the 10-cycle reset has ended. TRG rises 110 ns after
* each fall of ARM, THOLD holds the time (in us) at which it rose, and BREADY draws the
* bench pulse from then on, once. The tracking switch has 100 ohm: with 1 ohm its 1 ps
* edge stopped the run at typical.
ATRGIN [arm_d] [arm_l] to_logic
ATRGDLY arm_l trg_l trg_delay
.model trg_delay d_inverter rise_delay=110n fall_delay=110n
ATRGOUT [trg_l] [trg] to_analog
BTNOW tnow 0 V=time*1e6
STRACK tnow thold 0 trg strack
.model strack sw vt=-0.5 vh=0.05 ron=100 roff=1e15
CHOLD thold 0 1p
BREADY pmt 0 I=(time > 3.9u && time < 4.7u && v(trg) > 0.5) ? 133.333u*((v(tnow) - v(thold) < 0.01) ?
+ (v(tnow) - v(thold))/0.01 : ((v(tnow) - v(thold) < 0.03) ? (0.03 - v(tnow) + v(thold))/0.02 : 0)) : 0

.control
save v(out_pin) v(arm_d) v(trg)
tran 5n 8.65u
wrdata out.txt v(out_pin)
meas tran ready_armfall when v(arm_d)=0.5 fall=1 from=3.8u
meas tran ready_hit when v(trg)=0.5 rise=1 from=3.8u
let ready_after_arm_ns = (ready_hit - ready_armfall)*1e9
print ready_after_arm_ns
* the first fall after 3.8 us ends the 50 pC conversion, the second ends the hit after it
meas tran ready_w trig v(out_pin) val=0.5 rise=1 from=3.8u targ v(out_pin) val=0.5 fall=2 from=3.8u
.endc
.end
