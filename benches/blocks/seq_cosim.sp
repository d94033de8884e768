* seq_cosim: qtc_seq in Icarus through d_cosim, with kit buffers on its outputs
.include sg13g2_stdcell.spice

.param vdd={vdd}
.param tdisc=103.3n
.param tbelow={tdisc + 520n}

* Supply
Vdd vdd 0 {vdd}

* Clock, 100 MHz through 50 ohm
Vclk clk_src 0 pulse(0 {vdd} 2n 0.5n 0.5n 4.5n 10n)
Rclk clk_src clk 50

* Reset, discriminator and width comparator stand-ins
Vrst rst_src 0 pwl(0 0 50n 0 51n {vdd})
Rrst rst_src rst_n 50
Vdisc disc_src 0 pwl(0 0 {tdisc} 0 {tdisc + 1n} {vdd} {tdisc + 4n} {vdd} {tdisc + 5n} 0)
Rdisc disc_src disc 50
Vbelow below_src 0 pwl(0 0 {tbelow} 0 {tbelow + 1n} {vdd} 700n {vdd} 701n 0)
Rbelow below_src below 50
Vtest test 0 0
Vstrobe strobe 0 0

* Logic in, sequencer, logic out
* The first node of each bracket is the vector's top bit (inputs[5] is CLK, outputs[3] is OUT).
Ain [clk rst_n disc below test strobe] [d_clk d_rst_n d_disc d_below d_test d_strobe] to_logic
Aseq [d_clk d_rst_n d_disc d_below d_test d_strobe] [d_out d_release d_arm d_calen] seq
Aout [d_out d_release d_arm d_calen] [out_raw release_raw arm_raw calen_raw] to_analog

.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/qtc_seq.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p

* Kit buffers and their loads
Xbuf_out out out_raw vdd 0 sg13g2_buf_2
Xbuf_release release release_raw vdd 0 sg13g2_buf_2
Xbuf_arm arm arm_raw vdd 0 sg13g2_buf_2
Xbuf_calen calen calen_raw vdd 0 sg13g2_buf_1
Cout out 0 50f
Crelease release 0 50f
Carm arm 0 50f
Ccalen calen 0 20f

.control
save vdd disc below out release arm calen

* Wall clock around the transient, written to the run folder. The equals sign goes in as chr(61)
* because the control parser strips the spaces around a literal one.
shell python3 -c "import time; print(time.time(), file=open('sim_clock.txt', 'w'))"
tran 1n 800n
shell python3 -c "import time; start = float(open('sim_clock.txt').read()); print('sim_s_per_us', chr(61), '%.2f' % ((time.time() - start) / 0.8))"
let vhalf = 0.5*v(vdd)[0]

meas tran t_disc when v(disc)=vhalf rise=1
meas tran t_below when v(below)=vhalf rise=1
meas tran t_out_rise when v(out)=vhalf rise=1
meas tran t_out_fall when v(out)=vhalf fall=1
meas tran t_arm when v(arm)=vhalf rise=1
meas tran t_release_rise when v(release)=vhalf rise=1
meas tran t_release_fall when v(release)=vhalf fall=1
meas tran calen_max max v(calen)

let out_width_ns = (t_out_fall - t_out_rise)*1e9
let below_width_ns = (t_below - t_disc)*1e9
let out_delay_ns = (t_out_rise - t_disc)*1e9
let release_delay_ns = (t_release_rise - t_disc)*1e9
let arm_ns = (t_arm - t_disc)*1e9
let release_fall_ns = (t_release_fall - t_disc)*1e9
let reset_start_ns = (t_release_fall - t_out_fall)*1e9
print out_width_ns below_width_ns out_delay_ns release_delay_ns arm_ns release_fall_ns reset_start_ns
.endc
.end
