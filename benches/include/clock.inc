* Clock and RST_N as every transistor bench drives them: 50 ohm, 0.5 ns and 1 ns edges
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

* The clock pin feeds the logic's bridge directly. A kit buffer there made every clock
* edge a supply transient, and a 10 fF load behind the 50 ohm (0.5 ps) made the solver
* restart at about 1 ps after each of the source's four corners a period.

* RST_N released at 20 ns
VRSTN rstn_s 0 pwl(0 0 20n 0 21n {vdd})
RRSTN rstn_s rstn_pin 50
