reference block: levels, VSTART drive and loop gains

* supply and pins
VDD vdd 0 dc {vdd} ac 1
IB vdd ibn 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* block with its real load: reset switch, Cint and Idis
XV vmid vref vstart ibn vdd 0 qtc_vref
XSW cint rel vstart vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=17p ad=17p ps=180u pd=180u
XC cint 0 cap_cmim w=163u l=163u
IDIS cint 0 30u
VREL rel 0 pulse(0 {vdd} 0.2u 0.1n 0.1n 0.6u 10u)
IZ 0 vstart dc 0 ac 0

* VSTART loop, broken at the minus input
VDD2 vdd2 0 {vdd}
IB2 vdd2 ibn2 10u
XB0 ibn2 ibn2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTOP top 0 0.64
XBUF top inm2 out2 ibn2 vdd2 0 qtc_vref_buf
XCS2 out2 0 cap_cmim w=60u l=60u
XSW2 cint2 0 out2 vdd2 sg13_lv_pmos w=160u l=0.13u ng=16 as=17p ad=17p ps=180u pd=180u
XC2 cint2 0 cap_cmim w=163u l=163u
IDIS2 cint2 0 30u
LB2 out2 inm2 1g
CB2 inm2 inj2 1g
VINJ2 inj2 0 dc 0 ac 1

* VMID loop, broken at the minus input
VDD3 vdd3 0 {vdd}
IB3 vdd3 ibn3 10u
XB3 ibn3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB4 pb3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB5 pb3 pb3 vdd3 vdd3 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOTA vmid inm3 aout3 pb3 vdd3 0 qtc_vref_ota
XCA3 aout3 0 cap_cmim w=10u l=10u
XMF3 mir3 aout3 rs3 0 sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMM3 mir3 mir3 vdd3 vdd3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR3 rs3 0 0 rppd w=1u l=129.5u b=0
LB3 rs3 inm3 1g
CB3 inm3 inj3 1g
VINJ3 inj3 0 dc 0 ac 1

.control
save v(vref) v(vstart) v(cint) i(vdd) v(out2) v(inm2) v(rs3) v(inm3)
op
let vref_v=v(vref)
let vstart_v=v(vstart)
echo "vref_v = $&vref_v"
echo "vstart_v = $&vstart_v"

ac dec 50 1k 1g
let t2=-v(out2)/v(inm2)
let t3=-v(rs3)/v(inm3)
meas ac fc2 when vdb(t2)=0
meas ac fc3 when vdb(t3)=0
meas ac ph2 find vp(t2) at=fc2
meas ac ph3 find vp(t3) at=fc3
let vstart_pm_deg=180+ph2*180/pi
let vref_pm_deg=180+ph3*180/pi
let dsup=v(vstart)-v(vref)
meas ac psg find vdb(dsup) at=50meg
let psrr_db=-psg
echo "vstart_pm_deg = $&vstart_pm_deg"
echo "vref_pm_deg = $&vref_pm_deg"
echo "psrr_db = $&psrr_db"

alter VDD ac=0
alter IZ ac=1
ac lin 1 1meg 1meg
let vstart_rout_ohm=abs(v(vstart))
echo "vstart_rout_ohm = $&vstart_rout_ohm"

tran 0.2n 2u
meas tran vfin avg v(cint) from=1.9u to=2u
let err=abs(v(cint)-vfin)
meas tran tlast when err=0.3m cross=last
let settle_ns=(tlast-0.8u)*1e9
meas tran iv avg i(vdd) from=1.9u to=2u
let vref_i_ma=-iv*1e3
echo "settle_ns = $&settle_ns"
echo "vref_i_ma = $&vref_i_ma"
.endc
.end
