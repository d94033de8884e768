reference block: levels, supply sensitivity and the VMID loop

* supply and pins
VDD vdd 0 dc {vdd} ac 1
IB vdd ibn 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* block, loaded by the reset amplifier's input and the comparator's, as gates
XV vmid vref vstart ibn vdd 0 qtc_vref
XW1 vstart 0 cparasitic c=50f
XW2 vref 0 cparasitic c=30f
IZ 0 vstart dc 0 ac 0

* VMID loop, broken at the op-amp's minus input, mirror as in qtc_vref
VDD3 vdd3 0 {vdd}
IB3 vdd3 ibn3 10u
XB3 ibn3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB4 pb3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB5 pb3 pb3 vdd3 vdd3 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XB6 mbc3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB7 mbc3 mbc3 vdd3 vdd3 sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCB3 vdd3 mbc3 cap_cmim w=10u l=10u
XOTA vmid inm3 aout3 pb3 vdd3 0 qtc_vref_ota
XCA3 aout3 0 cap_cmim w=20u l=20u
XMF3 mir3 aout3 rs3 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=7.5p ad=6.8p ps=50u pd=43.4u
XMM3 mdio3 mir3 vdd3 vdd3 sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMD3 mir3 mbc3 mdio3 vdd3 sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XCM3 vdd3 mir3 cap_cmim w=6u l=6u
XR3 rs3 0 0 rppd w=1u l=129.5u b=0
LB3 rs3 inm3 1g
CB3 inm3 inj3 1g
VINJ3 inj3 0 dc 0 ac 1

.control
save v(vref) v(vstart) i(vdd) v(rs3) v(inm3) v(vdd)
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

* VMID loop gain from 1 kHz, and VSTART from VDD at 50 MHz
ac dec 50 1k 3g
let t3 = -v(rs3)/v(inm3)
meas ac fc3 when vdb(t3)=0 fall=1
meas ac ph3 find vp(t3) at=fc3
let vref_pm_deg = 180 + ph3*180/pi
let vref_fc_mhz = fc3/1e6
meas ac psg find vdb(vstart) at=50meg
let vstart_psrr_db = -psg
echo "vref_pm_deg = $&vref_pm_deg"
echo "vref_fc_mhz = $&vref_fc_mhz"
echo "vstart_psrr_db = $&vstart_psrr_db"

* output resistance of the ladder nodes at 1 MHz
alter VDD ac=0
alter VINJ3 ac=0
alter IZ ac=1
ac lin 1 1meg 1meg
let vstart_rout_ohm = abs(v(vstart))
echo "vstart_rout_ohm = $&vstart_rout_ohm"
.endc
.end
