ibaqt decap_block: the supply pin under 20 mVpp 50 MHz square ripple through 1 ohm and 1 nH
* The channel's draw is a 3 mA resistive load. The pin's ripple is compared with the source's,
* and a 10 mV step shows the ringing.

* ripple from 1 us on, 1 ns edges, mean at the corner's VDD
VDC vsrc_base 0 {vdd}
VSTEP vsrc_dc vsrc_base pulse(0 -10m 1u 1n 1n 10 20)
VRIP vsrc vsrc_dc pulse(0 20m 1u 1n 1n 9n 20n)
RSUP vsrc vsup_r 1
LSUP vsup_r vdd_pin 1n
XDEC vdd_pin 0 qtc_decap
RLOAD vdd_pin 0 {vdd/3m}

* the same source on a bare 200 pF, for comparison
RSUP2 vsrc vsup_r2 1
LSUP2 vsup_r2 bare_pin 1n
CBARE bare_pin 0 200p
RLOAD2 bare_pin 0 {vdd/3m}

* a 10 mV supply step, for the ringing
VST vst_s 0 pwl(0 {vdd} 0.5u {vdd} 0.501u {vdd+10m})
RST vst_s vst_r 1
LST vst_r step_pin 1n
XDEC2 step_pin 0 qtc_decap
RLOAD3 step_pin 0 {vdd/3m}

.control
tran 0.02n 2u
meas tran src_max max v(vsrc) from=1.5u to=2u
meas tran src_min min v(vsrc) from=1.5u to=2u
meas tran pin_max max v(vdd_pin) from=1.5u to=2u
meas tran pin_min min v(vdd_pin) from=1.5u to=2u
meas tran bare_max max v(bare_pin) from=1.5u to=2u
meas tran bare_min min v(bare_pin) from=1.5u to=2u
meas tran pin_before avg v(vdd_pin) from=0.8u to=1u
meas tran pin_during avg v(vdd_pin) from=1.5u to=2u
meas tran step_max max v(step_pin) from=0.5u to=1u
meas tran step_end avg v(step_pin) from=0.9u to=1u
let source_mvpp = 1000*(src_max - src_min)
let pin_mvpp = 1000*(pin_max - pin_min)
let bare_pin_mvpp = 1000*(bare_max - bare_min)
let pin_over_source = pin_mvpp/source_mvpp
let mean_shift_mv = 1000*(pin_during - pin_before)
let step_overshoot_pct = 100*(step_max - step_end)/0.01
print source_mvpp pin_mvpp bare_pin_mvpp pin_over_source mean_shift_mv step_overshoot_pct
.endc
.end
