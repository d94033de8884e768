ibaqt phase: 2 pC hits at four phases of the 100 MHz clock
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

* hits 1.2 us plus 2.5 ns apart, a whole number of clock periods plus a quarter
xh1 pmt 0 qtc_hit q=2 t0=0.5u
xh2 pmt 0 qtc_hit q=2 t0=1.7025u
xh3 pmt 0 qtc_hit q=2 t0=2.905u
xh4 pmt 0 qtc_hit q=2 t0=4.1075u
xh5 pmt 0 qtc_hit q=10 t0=5.3u

.control
save v(out_pin)
tran 0.2n 6.3u
wrdata out.txt v(out_pin)
.endc
.end
