width comparator on the Idis ramp, a slow ramp and at its trip point

* supply and bias
VDD vdd 0 {vdd}
VDDW vddw 0 {vdd}
IB1 vdd ib1 10u
IB2 vdd ib2 10u
IB3 vdd ib3 10u
IBV vdd ibv 10u

* VREF from the reference block and the VMID pin
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u
XV vmid vref vstart ibv 0 vdd 0 qtc_vref

* delay and kickback: Cint discharged by Idis through VREF, then reset to VSTART
CI1 cint1 0 40p
VI1 isrc 0 0.4
RI1 isrc cint1 1G
ID1 cint1 0 pwl(0 0 1u 0 1.001u 31u)
SRS cint1 rst rctl 0 swrst
* VSTART is a bare ladder node now, so the bench's reset copies its level
ERST rstsrc 0 vstart 0 1
RRS rst rstsrc 200
VRC rctl 0 pwl(0 0 1.3u 0 1.3001u 1 1.4u 1 1.4001u 0)
.model swrst sw vt=0.5 vh=0.1 ron=1 roff=1e12
XW1 cint1 vref below1 ib1 vddw 0 qtc_wcomp
XL1 below1 0 cparasitic c=20f

* trip points and chatter: slow ramp down and up on an ideal reference
VR2 vref2 0 0.3
VRAMP rsrc 0 pwl(0 0.315 0.2u 0.315 2.2u 0.285 4.2u 0.315)
RRAMP rsrc cint2 100
CI2 cint2 0 40p
XW2 cint2 vref2 below2 ib2 vdd 0 qtc_wcomp
XL2 below2 0 cparasitic c=20f

* noise: third copy held at the trip point
VN nsrc 0 dc 0.3 ac 1
RN nsrc cint3 100
XW3 cint3 vref2 below3 ib3 vdd 0 qtc_wcomp

.control
save v(cint1) v(below1) v(cint2) v(below2) v(vref) i(vddw)
tran 0.1n 4.2u
meas tran tx when v(cint1)=v(vref) fall=1
meas tran tb when v(below1)=0.6 rise=1 from=1u
let delay_ns=(tb-tx)*1e9
meas tran vdn find v(cint2) when v(below2)=0.6 rise=1
meas tran vup find v(cint2) when v(below2)=0.6 fall=1
let hysteresis_mv=(vup-vdn)*1e3
let trip_mv=(vdn-0.3)*1e3

* one rising and one falling edge expected on the slow ramp
let hb=v(below2) gt 0.6
let nb=length(hb)
let chatter_edges=mean(abs(hb[1,nb-1]-hb[0,nb-2]))*(nb-1)-2

* VREF against its idle value: at the decision, its worst swing, and 540 ns after
* the reset, where the next decision can come at the earliest
meas tran vr0 avg v(vref) from=0.8u to=1u
meas tran vrx find v(vref) when v(below1)=0.6 rise=1 from=1u
meas tran vrmax max v(vref) from=1u to=4.2u
meas tran vrmin min v(vref) from=1u to=4.2u
meas tran vrnext find v(vref) at=1.84u
let vref_at_decision_mv=(vrx-vr0)*1e3
let kickback_mv=max(vrmax-vr0,vr0-vrmin)*1e3
let vref_next_mv=(vrnext-vr0)*1e3
meas tran iw avg i(vddw) from=0.5u to=0.9u
let wcomp_i_ma=-iw*1e3
echo "delay_ns = $&delay_ns"
echo "trip_mv = $&trip_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "chatter_edges = $&chatter_edges"
echo "vref_at_decision_mv = $&vref_at_decision_mv"
echo "kickback_mv = $&kickback_mv"
echo "vref_next_mv = $&vref_next_mv"
echo "wcomp_i_ma = $&wcomp_i_ma"

* input-referred noise from the first stage output over its low-frequency gain
alter VN dc=$&vdn
save all
op
noise v(xw3.o1) VN dec 20 1k 1g
setplot noise2
let onz=onoise_total
ac dec 10 1k 1k
let noise_uv=noise2.onz/abs(v(xw3.o1))*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
