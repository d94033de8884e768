width comparator on a slow Cint ramp

* supply and bias
VDD vdd 0 {vdd}
VDDW vddw 0 {vdd}
IB1 vdd ib1 10u
IB2 vdd ib2 10u

* reference as the vref block drives it
VR vrsrc 0 0.3
RR vrsrc vref 15k
CR vref 0 7.3p

* delay: Cint discharged by Idis through the threshold
CI1 cint1 0 40p
VI1 isrc 0 0.33
RI1 isrc cint1 1G
ID1 cint1 0 pwl(0 0 1u 0 1.001u 31u)
XW1 cint1 vref below1 ib1 vddw 0 qtc_wcomp
XL1 below1 0 cparasitic c=20f

* trip points and kickback: slow ramp down and up through 100 ohm
VRAMP rsrc 0 pwl(0 0.32 1u 0.32 6u 0.28 11u 0.32)
RRAMP rsrc cint2 100
CI2 cint2 0 40p
XW2 cint2 vref below2 ib2 vdd 0 qtc_wcomp
XL2 below2 0 cparasitic c=20f

* noise: third copy held at the trip point
IB3 vdd ib3 10u
VN nsrc 0 dc 0.3 ac 1
RN nsrc cint3 100
XW3 cint3 vref below3 ib3 vdd 0 qtc_wcomp

.control
save v(cint1) v(below1) v(cint2) v(below2) v(vref) i(vddw)
tran 0.1n 11u
meas tran tx when v(cint1)=v(vref) fall=1
meas tran tb when v(below1)=0.5 rise=1 from=1u
let delay_ns=(tb-tx)*1e9
meas tran vdn find v(cint2) when v(below2)=0.5 rise=1 from=1u
meas tran vup find v(cint2) when v(below2)=0.5 fall=1 from=1u
let hysteresis_mv=(vup-vdn)*1e3
meas tran vrmax max v(vref) from=1u to=11u
meas tran vrmin min v(vref) from=1u to=11u
let kickback_mv=(vrmax-vrmin)*1e3
meas tran iw avg i(vddw) from=0.2u to=0.8u
let wcomp_i_ma=-iw*1e3
echo "delay_ns = $&delay_ns"
echo "hysteresis_mv = $&hysteresis_mv"
echo "kickback_mv = $&kickback_mv"
echo "wcomp_i_ma = $&wcomp_i_ma"
let vtrip=vdn
alter VN dc=$&vtrip
save all
op
noise v(xw3.o1) VN dec 10 1k 1g
setplot noise2
let onz=onoise_total
ac lin 1 1k 1k
let noise_uv=noise2.onz/abs(v(xw3.o1))*1e6
echo "noise_uv = $&noise_uv"
.endc
.end
