* Port models of the channel as every transistor bench drives it
.include circuits/qtc_channel.spice

* supply: the deck's VSUP (node vsup) through 1 ohm and 1 nH
RSUP vsup vsup_r 1
LSUP vsup_r vdd_pin 1n
VGND vss_pin 0 0

.include benches/include/pins.inc

* PMT: current source with 5 pF, 1 nH bond wire
CPMT pmt 0 5p
LPMT pmt in_pin 1n

* OUT load: 50 fF and a kit buffer
COUT out_pin 0 50f
XOUTL out_load out_pin vdd_pin vss_pin sg13g2_buf_1

* logic pins: 50 ohm, 0.5 ns (clock) and 1 ns edges
* The clock is XSPICE's square source, whose corners are temporary breakpoints: a PULSE
* source's permanent ones cut the next step to a tenth and cost twice the timepoints. It
* runs at 99.75 MHz for its first 50 ns, so that every corner sits 0.125 ns off the 10 ns
* grid. A temporary breakpoint a rounding error away from another source's corner stops
* the run, so keep the other sources' corners on that grid.
VCLKF clk_f 0 pwl(0 0 50n 0 50.001n 1)
ACLK clk_f clk_s clock
.model clock square(cntl_array=[0 1] freq_array=[99.75meg 100meg] out_low=0 out_high={vdd}
+ duty_cycle=0.5 rise_time=0.5n fall_time=0.5n)
RCLK clk_s clk_d 50
VRSTN rstn_s 0 pwl(0 0 20n 0 21n {vdd})
RRSTN rstn_s rstn_pin 50

* The clock pin feeds the logic's bridge directly. A kit buffer there made every clock
* edge a supply transient, and a 10 fF load behind the 50 ohm (0.5 ps) made the solver
* restart at about 1 ps after each of the source's four corners a period.

* reset, test and strobe enter the logic through kit buffers
XRSTB rstn_d rstn_pin vdd_pin vss_pin sg13g2_buf_1
XTSTB test_d test_pin vdd_pin vss_pin sg13g2_buf_1
XSTRB strobe_d strobe_pin vdd_pin vss_pin sg13g2_buf_1

* the channel
XDUT vdd_pin vss_pin in_pin vmid_pin vth_pin cal_pin iref_pin out_pin
+ disc_d below_d out_d release_d arm_d calen_d qtc_channel

* one hit of the bench pulse: 10 ns rise, 20 ns fall, q in pC, drawn out of IN
.subckt qtc_hit p n q=2 t0=1u
IHIT p n pwl(0 0 {t0} 0 {t0+10n} {q*66.6667u} {t0+30n} 0)
.ends
