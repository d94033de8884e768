ibaqt model: the V/I's transfer, Cint and the discharge, with the levels from qtc_vref

* supply and pins
VDD vdd 0 {vdd}
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* Each copy has its own bias, as the channel takes it, from qtc_bias and the IREF pin's 10 uA
* with 1 Mohm. Their unused outputs are left open.
.subckt model_bias ib_int ib_vref vdd
IREF 0 iref 10u
RIREF iref 0 1meg
XB iref nb_lna nb_lpf nb_disc ib_int nb_wc ib_vref vdd 0 qtc_bias
.ends
XB2 ibi2 ibv vdd model_bias
XB3 ibi3 nb3 vdd model_bias
XB4 ibi4 nb4 vdd model_bias
XV vmid vref vstart ibv 0 vdd 0 qtc_vref

* V/I released with Cint held at VSTART's level (GM_AT_V in the model's settings), for its transfer
VVI vin2 0 0.35
XI2 vin2 vmid vstart vdd 0 cint2 ibi2 pwrup2 vdd 0 qtc_integrator
VC2 cint2 0 0.6

* Cint alone with the reset off, for its capacitance at mid-range. The 10 H holds it there at
* DC, which the operating point otherwise finds only by gmin stepping, and is 63 Mohm at 1 MHz.
XI3 vmid vmid vstart vdd 0 cint3 ibi3 pwrup3 vdd 0 qtc_integrator
ICK 0 cint3 dc 0 ac 1
LCK cint3 cint3_hold 10
VCK cint3_hold 0 0.45

* released and armed at mid-range, for the net discharge
XI4 vmid vmid vstart vdd vdd cint4 ibi4 pwrup4 vdd 0 qtc_integrator
VC4 cint4 0 0.45

.nodeset v(vmid)=0.35 v(vstart)=0.6 v(vref)=0.3

.control
save i(vc2) i(vc4) v(cint3)
op
let idis_ua = -1e6*i(vc4)
print idis_ua

* the discharge's slope against Cint's level, over the range that Cint sweeps
dc VC4 0.3 0.8 0.5
let idis_slope_us = -1e6*(i(vc4)[1] - i(vc4)[0])/0.5
print idis_slope_us

ac lin 1 1meg 1meg
let cint_pf = abs(imag(1/v(cint3)))/(2*pi*1e6)*1e12
print cint_pf

* Current onto Cint against the input, from 50 mV below VMID to 0.5 V above it. Gm and its
* rise with the input come from the points 10 and 100 mV above VMID.
dc VVI 0.30 0.85 10m
let onto = i(vc2)
meas dc i_rest find onto at=0.35
meas dc i_up find onto at=0.36
meas dc i_far find onto at=0.45
meas dc i_low find onto at=0.30
meas dc i_top max onto
let gm2_ms_per_v = ((i_far - i_rest)/0.1 - (i_up - i_rest)/0.01)/0.09*1e3
let gm_ms = (i_up - i_rest)/0.01*1e3 - 0.01*gm2_ms_per_v
let vi_max_ua = (i_top - i_rest)*1e6
let vi_min_ua = (i_low - i_rest)*1e6
print gm_ms gm2_ms_per_v vi_max_ua vi_min_ua

* Gm again with Cint 0.2 V higher, as at the top of a full-scale hit
alter VC2 dc=0.8
dc VVI 0.35 0.36 10m
let onto = i(vc2)
let gm_cint_per_v = ((onto[1] - onto[0])/0.01*1e3/dc2.gm_ms - 1)/0.2
print gm_cint_per_v
.endc
.end
