* Clock and RST_N of the start-up benches: RST_N low and the clock stopped until the deck's
* parameter held, both then as in clock.inc
* While RST_N is low the sequencer's flops are held by their asynchronous reset, and the
* clock's only load is the logic's bridge, so stopping it changes nothing but the run time.
* Started from zero phase at a time on the 10 ns grid, its corners fall where clock.inc puts
* them.
VCLKF clk_f 0 pwl(0 0 {held} 0 {held+1p} 1 {held+50n} 1 {held+50.001n} 2)
ACLK clk_f clk_s clock
.model clock square(cntl_array=[0 1 2] freq_array=[0 99.75meg 100meg] out_low=0 out_high={vdd}
+ duty_cycle=0.5 rise_time=0.5n fall_time=0.5n)
RCLK clk_s clk_d 50

* RST_N released 20 ns after the clock starts
VRSTN rstn_s 0 pwl(0 0 {held+20n} 0 {held+21n} {vdd})
RRSTN rstn_s rstn_pin 50
