ibaqt overload: a hit of ten times full scale, then 2 pC hits 1, 4 and 8 us later
.include benches/include/channel.inc
.include benches/include/clock.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=10 t0=1.7u
xh3 pmt 0 qtc_hit q=500 t0=2.9u
* The termination takes most of the big hit's charge from the VMID pin, whose 10 ohm and
* 1 uF give it back with 10 us, and W0 follows VMID. The later hits show the recovery.
xh4 pmt 0 qtc_hit q=2 t0=3.9u
xh5 pmt 0 qtc_hit q=2 t0=6.9u
xh6 pmt 0 qtc_hit q=2 t0=10.9u

.control
save v(out_pin)
tran 5n 11.9u
wrdata out.txt v(out_pin)
.endc
.end
