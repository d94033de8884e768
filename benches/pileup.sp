ibaqt pileup: a 2 pC hit 1.0 us after a 50 pC hit, and one just after the channel is ready
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=50 t0=1.7u
xh3 pmt 0 qtc_hit q=2 t0=2.7u

* Second pass: a 50 pC hit at 3.9 us and a 2 pC hit 10 ns after the channel is ready again.
* The ready time comes from the first pass: reset start (ARM falling) plus 10 cycles.
.param tready=5.5u
IR50 pmt 0 pwl(0 0 3.9u 0 3.91u 3.33333m 3.93u 0)
IR2 pmt 0 pwl(0 0 {tready} 0 {tready+10n} 133.333u {tready+30n} 0)

.control
save v(out_pin) v(arm_d)
tran 0.2n 3.7u
wrdata out.txt v(out_pin)
meas tran armfall when v(arm_d)=0.5 fall=1 from=1.7u
let tnext = armfall + 110n + 2.2u
print tnext
alterparam tready = $&tnext
reset
tran 0.2n 5.7u
meas tran ready_rise when v(out_pin)=0.5 rise=1 from=$&tnext
meas tran ready_fall when v(out_pin)=0.5 fall=1 from=$&tnext
let ready_w = ready_fall - ready_rise
print ready_w
.endc
.end
