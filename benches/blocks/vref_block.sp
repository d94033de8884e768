reference block: levels and supply sensitivity

* supply and pins
VDD vdd 0 dc {vdd} ac 1
IB vdd ibn 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* block, loaded by the reset amplifier's input and the comparator's, as gates
XV vmid vref vstart ibn 0 vdd 0 qtc_vref
XW1 vstart 0 cparasitic c=50f
XW2 vref 0 cparasitic c=30f
IZ 0 vstart dc 0 ac 0

.control
save v(vref) v(vstart) i(vdd) v(vdd)
op
let vref_v = v(vref)
let vstart_v = v(vstart)
let vref_i_ma = -i(vdd)*1e3
echo "vref_v = $&vref_v"
echo "vstart_v = $&vstart_v"
echo "vref_i_ma = $&vref_i_ma"

* VSTART - VREF against VDD, a sweep 10 mV either side
let vnom = v(vdd)
let vhi = vnom + 0.01
let vlo = vnom - 0.01
dc VDD $&vlo $&vhi 0.005
let ladder = v(vstart) - v(vref)
let last = length(ladder) - 1
let dc_vstart_mv_per_mv = (ladder[last] - ladder[0])/(v(vdd)[last] - v(vdd)[0])
let dc_vref_mv_per_mv = (v(vref)[last] - v(vref)[0])/(v(vdd)[last] - v(vdd)[0])
echo "dc_vstart_mv_per_mv = $&dc_vstart_mv_per_mv"
echo "dc_vref_mv_per_mv = $&dc_vref_mv_per_mv"

* VSTART from VDD at 50 MHz
ac dec 50 1k 3g
meas ac psg find vdb(vstart) at=50meg
let vstart_psrr_db = -psg
echo "vstart_psrr_db = $&vstart_psrr_db"

* output resistance of the ladder nodes at 1 MHz
alter VDD ac=0
alter IZ ac=1
ac lin 1 1meg 1meg
let vstart_rout_ohm = abs(v(vstart))
echo "vstart_rout_ohm = $&vstart_rout_ohm"
.endc
.end
