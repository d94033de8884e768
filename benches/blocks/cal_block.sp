ibaqt cal_block: charge that a 1 V CAL step puts into the termination at IN, test mode off and on
.include sg13g2_stdcell.spice

VDD vdd 0 {vdd}
VMIDS vmid_s 0 0.35
RMID vmid_s vmid 10
CMID vmid 0 1u

* CAL: 1 V up at 100 ns, 1 ns edge, through 50 ohm into each copy
VCALS cal_s 0 pwl(0 0 100n 0 101n 1)
RCALOFF cal_s cal_off 50
RCALON cal_s cal_on 50

* IN as the channel has it: 50 ohm to VMID, read through VTERM*, and the PMT's 5 pF and 1 nH
VTERMOFF in_off in_off_t 0
RTERMOFF in_off_t vmid 50
LPMTOFF in_off pmt_off 1n
CPMTOFF pmt_off 0 5p
VTERMON in_on in_on_t 0
RTERMON in_on_t vmid 50
LPMTON in_on pmt_on 1n
CPMTON pmt_on 0 5p

* CALEN from kit buffers, low (test mode off) and high
VLOW calen_low_s 0 0
VHIGH calen_high_s 0 {vdd}
XBOFF calen_off calen_low_s vdd 0 sg13g2_buf_1
XBON calen_on calen_high_s vdd 0 sg13g2_buf_1

XOFF cal_off in_off calen_off vmid vdd 0 qtc_cal
XON cal_on in_on calen_on vmid vdd 0 qtc_cal
XW1 in_off 0 cparasitic c=100f
XW2 in_on 0 cparasitic c=100f

.control
save i(vtermoff) i(vtermon)
tran 0.1n 400n
* net charge over 300 ns from the step, when the 5 pF has given back what it took
meas tran q_off integ i(vtermoff) from=90n to=400n
meas tran q_on integ i(vtermon) from=90n to=400n
let off_ff = abs(q_off)*1e15
let on_pf = abs(q_on)*1e12
print off_ff on_pf
.endc
.end
