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
