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
IDIS cint 0 31u
IZ 0 vstart dc 0 ac 0

* reset cases: Cint left at VREF, then 0.16 V above VSTART
VREL relsrc 0 pwl(0 0 0.2u 0 0.2001u {vdd} 1u {vdd} 1.0001u 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0)
RREL relsrc rel 100
VPRE presrc 0 pwl(0 0.29 1.5u 0.29 1.5001u 0.795)
RPRE presrc pre 50
SPRE cint pre ctl 0 swpre
VCTL ctl 0 pwl(0 0 0.3u 0 0.3001u 1 0.95u 1 0.9501u 0 2.3u 0 2.3001u 1 2.95u 1 2.9501u 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e12

* VSTART loop with the switch closed, broken at the buffer's minus input
VDD2 vdd2 0 {vdd}
IB2 vdd2 ibn2 10u
XB2 ibn2 ibn2 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VTOP top 0 0.64
XBUF2 top inm2 out2 ibn2 vdd2 0 qtc_vref_buf
XCS2 out2 0 cap_cmim w=163u l=163u
XSW2 cint2 0 out2 vdd2 sg13_lv_pmos w=160u l=0.13u ng=16 as=17p ad=17p ps=180u pd=180u
XC2 cint2 0 cap_cmim w=163u l=163u
IDIS2 cint2 0 31u
LB2 out2 inm2 1g
CB2 inm2 inj2 1g
VINJ2 inj2 0 dc 0 ac 1

* VSTART loop with the switch open
XBUF4 top inm4 out4 ibn2 vdd2 0 qtc_vref_buf
XCS4 out4 0 cap_cmim w=163u l=163u
XSW4 cint4 vdd2 out4 vdd2 sg13_lv_pmos w=160u l=0.13u ng=16 as=17p ad=17p ps=180u pd=180u
XC4 cint4 0 cap_cmim w=163u l=163u
IDIS4 cint4 0 31u
LB4 out4 inm4 1g
CB4 inm4 inj4 1g
VINJ4 inj4 0 dc 0 ac 1

* VMID loop, broken at the op-amp's minus input
VDD3 vdd3 0 {vdd}
IB3 vdd3 ibn3 10u
XB3 ibn3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB4 pb3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB5 pb3 pb3 vdd3 vdd3 sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOTA vmid inm3 aout3 pb3 vdd3 0 qtc_vref_ota
XCA3 aout3 0 cap_cmim w=20u l=20u
XMF3 mir3 aout3 rs3 0 sg13_lv_nmos w=40u l=0.5u ng=4 as=7.5p ad=7.5p ps=50u pd=50u
XMM3 mir3 mir3 vdd3 vdd3 sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XR3 rs3 0 0 rppd w=1u l=129.5u b=0
LB3 rs3 inm3 1g
CB3 inm3 inj3 1g
VINJ3 inj3 0 dc 0 ac 1

.control
save v(vref) v(vstart) v(cint) i(vdd) v(out2) v(inm2) v(out4) v(inm4) v(rs3) v(inm3)
op
let vref_v=v(vref)
let vstart_v=v(vstart)
echo "vref_v = $&vref_v"
echo "vstart_v = $&vstart_v"

* loop gains from 1 kHz; the VMID loop crosses 0 dB near 20 MHz
ac dec 50 1k 3g
let t2=-v(out2)/v(inm2)
let t4=-v(out4)/v(inm4)
let t3=-v(rs3)/v(inm3)
meas ac fc2 when vdb(t2)=0 fall=1
meas ac fc4 when vdb(t4)=0 fall=1
meas ac fc3 when vdb(t3)=0 fall=1
meas ac ph2 find vp(t2) at=fc2
meas ac ph4 find vp(t4) at=fc4
meas ac ph3 find vp(t3) at=fc3
let vstart_pm_deg=180+ph2*180/pi
let vstart_open_pm_deg=180+ph4*180/pi
let vref_pm_deg=180+ph3*180/pi
let vstart_fc_mhz=fc2/1e6
let vref_fc_mhz=fc3/1e6
let dsup=v(vstart)-v(vref)
meas ac psg find vdb(dsup) at=50meg
let psrr_db=-psg
echo "vstart_pm_deg = $&vstart_pm_deg"
echo "vstart_open_pm_deg = $&vstart_open_pm_deg"
echo "vstart_fc_mhz = $&vstart_fc_mhz"
echo "vref_pm_deg = $&vref_pm_deg"
echo "vref_fc_mhz = $&vref_fc_mhz"
echo "psrr_db = $&psrr_db"

alter VDD ac=0
alter VINJ2 ac=0
alter VINJ4 ac=0
alter VINJ3 ac=0
alter IZ ac=1
ac lin 1 1meg 1meg
let vstart_rout_ohm=abs(v(vstart))
echo "vstart_rout_ohm = $&vstart_rout_ohm"

tran 0.2n 4u
meas tran vfup avg v(cint) from=1.9u to=2u
let errup=abs(v(cint)-vfup)
meas tran tup when errup=0.3m cross=last from=1u to=2u
meas tran vfdn avg v(cint) from=3.9u to=4u
let errdn=abs(v(cint)-vfdn)
meas tran tdn when errdn=0.3m cross=last from=3u to=4u
let settle_up_ns=(tup-1u)*1e9
let settle_dn_ns=(tdn-3u)*1e9
let settle_ns=max(settle_up_ns,settle_dn_ns)
meas tran iv avg i(vdd) from=1.9u to=2u
let vref_i_ma=-iv*1e3
let vref_own_i_ma=vref_i_ma-0.031
echo "settle_up_ns = $&settle_up_ns"
echo "settle_dn_ns = $&settle_dn_ns"
echo "settle_ns = $&settle_ns"
echo "vref_i_ma = $&vref_i_ma"
echo "vref_own_i_ma = $&vref_own_i_ma"
.endc
.end
