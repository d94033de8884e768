ibaqt inl: width against charge from 0.5 to 50 pC, with the threshold trimmed
* The deck of the inl bench, with VTH set as the tester trims it (benches/include/trim.inc).
* Its .control runs only in the trimmed pass; the trim pass stops after the include's.
.include benches/include/channel.inc
.include benches/include/logic.inc

VSUP vsup 0 {vdd}
VTEST test_pin 0 0
VSTROBE strobe_pin 0 0
VCAL cal_pin 0 0

xh1 pmt 0 qtc_hit q=0.5 t0=0.5u
xh2 pmt 0 qtc_hit q=1 t0=2u
xh3 pmt 0 qtc_hit q=2 t0=3.5u
xh4 pmt 0 qtc_hit q=5 t0=5u
xh5 pmt 0 qtc_hit q=10 t0=6.5u
xh6 pmt 0 qtc_hit q=20 t0=8u
xh7 pmt 0 qtc_hit q=35 t0=9.5u
xh8 pmt 0 qtc_hit q=50 t0=11u

.include benches/include/trim.inc

.control
if $?trim_pass = 0
  save v(out_pin)
  tran 0.2n 12.5u
  wrdata out.txt v(out_pin)
end
.endc
.end
