* disc_block: qtc_disc delay, width, offset, current and supply ripple
.include sg13g2_stdcell.spice

.param vmid=0.35
.param vth={vmid + 1.5m}
.param t2pc=1.2u
.param t05pc=1.6u

* Supply through 1 ohm and 1 nH, 20 mVpp 50 MHz ripple from 0.3 to 1.1 us
Vsupply vdd_src 0 {vdd}
Vripple vdd_rip vdd_src pulse(-10m 10m 300n 1n 1n 9n 20n 40)
Rsupply vdd_rip vdd_l 1
Lsupply vdd_l vdd 1n

* Bias current into IBN
Ibias vdd ibn 10u

* Threshold pin network
Vvth vth_src 0 {vth}
Rvth vth_src inm 1k
Cvth inm 0 10n

* LNA output: 2 pC (16.7 mV) and 0.5 pC (4.2 mV) triangles, 10 ns rise and 20 ns fall
Vinp inp_src 0 dc {vmid} pwl(0 {vmid}
+ {t2pc} {vmid} {t2pc + 10n} {vmid + 16.7m} {t2pc + 30n} {vmid}
+ {t05pc} {vmid} {t05pc + 10n} {vmid + 4.2m} {t05pc + 30n} {vmid})
Rinp inp_src inp 100

Xdisc inp inm disc ibn vdd 0 qtc_disc

* Next stage: a logic bridge and a kit buffer
Xload disc_buf disc vdd 0 sg13g2_buf_1
Abridge [disc] [disc_logic] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

.control
save vdd disc inp inm vsupply#branch

* Trip point on a slow ramp
dc Vinp 0.340 0.360 20u
let vhalf = 0.5*v(vdd)[0]
meas dc trip when v(disc)=vhalf rise=1
let offset_mv = (trip - v(inm)[0])*1e3
print offset_mv

tran 50p 1.8u
let vhalf = 0.5*v(vdd)[0]

* Quiet supply current
meas tran disc_i avg vsupply#branch from=100n to=290n
let disc_i_ma = -disc_i*1e3

* False hits with ripple and a quiet input
meas tran ripple_hits_max max v(disc) from=300n to=1.1u
let false_hits = 0
if ripple_hits_max > vhalf
  let false_hits = 1
end

* 2 pC
meas tran t_2pc when v(disc)=vhalf rise=1 from=1.2u
let delay_2pc_ns = (t_2pc - 1.2u)*1e9

* 0.5 pC
meas tran max_05pc max v(disc) from=1.6u to=1.8u
let fires_05pc = 0
if max_05pc > vhalf
  let fires_05pc = 1
end
meas tran t_05pc_rise when v(disc)=vhalf rise=1 from=1.6u
meas tran t_05pc_fall when v(disc)=vhalf fall=1 from=1.6u
let delay_05pc_ns = (t_05pc_rise - 1.6u)*1e9
let disc_width_ns = (t_05pc_fall - t_05pc_rise)*1e9

* comparator's own delay: the 2 pC input crosses the trip point (1.5 mV + offset) at 1.67 mV/ns
let disc_prop_ns = delay_2pc_ns - (1.5 + dc1.offset_mv)/1.67

print disc_prop_ns disc_i_ma delay_2pc_ns delay_05pc_ns disc_width_ns fires_05pc false_hits
.endc
.end
