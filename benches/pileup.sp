ibaqt pileup: a 2 pC hit 1.0 us after a 50 pC hit, and one just after the channel is ready
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=1u
xh2 pmt 0 qtc_hit q=50 t0=3u
xh3 pmt 0 qtc_hit q=2 t0=4u

* Second pass: a 50 pC hit at 6 us and a 2 pC hit 10 ns after the channel is ready
* again. The ready time is taken from the first pass (reset start plus 10 cycles).
.param tready=7u
ir2 pmt 0 pwl(0 0 6u 0 6.01u 3.33333m 6.03u 0)
ir3 pmt 0 pwl(0 0 {tready} 0 {tready+10n} 133.333u {tready+30n} 0)

.control
save v(out_pin) v(arm_d)
tran 0.2n 5.5u
wrdata out.txt v(out_pin)
meas tran armfall when v(arm_d)=0.5 fall=1 from=3u
let tnext = armfall + 100n + 10n + 3u
echo "ready_after_ns = $&tnext"
alterparam tready = $&tnext
reset
tran 0.2n 8u
meas tran ready_rise when v(out_pin)=0.5 rise=1 from=$&tnext
meas tran ready_fall when v(out_pin)=0.5 fall=1 from=$&tnext
let ready_w = ready_fall - ready_rise
print ready_w
.endc
.end
