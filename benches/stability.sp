ibaqt stability: loop gain of every feedback loop with its real load
* LNA and filter buffer: Middlebrook's voltage and current injection at the amplifier
* output, so the loop's own loading is kept. VSTART and VMID loops: broken at the minus
* input with 1 GH and 1 GF, where the input is a small gate. V/I followers: broken at the
* gate of each feedback device, with a dummy gate keeping the drain's load.
* The feedback networks below are copies of those in qtc_lna, qtc_lpf and qtc_vref, and
* must change with them.

VSUP vdd 0 {vdd}
VMIDS vmid_s 0 0.35
RMID vmid_s vmid 10
CMID vmid 0 1u

* LNA loop: amplifier and network as in qtc_lna, loaded by the filter and discriminator
ILNA vdd ib_lna 10u
ILPF vdd ib_lpf 10u
IDISC vdd ib_disc 10u
CPMT pmt 0 5p
LPMT pmt in 1n
XRTERM in vmid 0 rppd w=10u l=2.296u b=0
XRIN in inm 0 rppd w=4u l=2.808u b=0
XRF inm lout 0 rppd w=4u l=7.423u b=0
XLNA vmid inm lamp ib_lna vdd 0 qtc_lna_amp
VLNA lout lamp dc 0 ac 0
ILNAI 0 lout dc 0 ac 0
XLPFL lout fload ib_lpf vdd 0 qtc_lpf
XDISCL lout vth disc ib_disc vdd 0 qtc_disc
VTH vth vmid 1.5m
XW1 lout 0 cparasitic c=50f
XW2 fload 0 cparasitic c=30f

* filter buffer loop: amplifier and network as in qtc_lpf, loaded by the integrator's input
ILPF2 vdd ib_lpf2 10u
IINT vdd ib_int 10u
VFIN fin vmid 0
XR1 fin node1 0 rppd w=4u l=7.423u b=0
XR2 node1 node2 0 rppd w=4u l=7.423u b=0
XC4 node1 fout cap_cmim w=184.6u l=184.6u
XC3 node2 0 cap_cmim w=171u l=171u
XBUF node2 fout famp ib_lpf2 vdd 0 qtc_lpf_amp
VLPF fout famp dc 0 ac 0
ILPFI 0 fout dc 0 ac 0
XINTL fout vmid vstart_i rel_i arm_i cint_i ib_int vdd 0 qtc_integrator
VREL rel_i 0 {vdd}
VARM arm_i 0 0
VCINT cint_i 0 0.45
VVST vstart_i 0 0.64
XW3 fout 0 cparasitic c=30f

* reset loop while idle: the amplifier of qtc_integrator with its own Cint and
* discharge, VSTART from the reference block, broken at the sense gate
.include benches/include/reset_probe.inc
IVR2 vdd ibn2 10u
IVR4 vdd ibn4 10u
XVREFR vmid vref2 vstart2 ibn4 vdd 0 qtc_vref
VRELR rel2 0 0
XRST sns2 vstart2 rel2 cint2 ibn2 vdd 0 qtc_reset_probe
XW4 cint2 0 cparasitic c=50f
LB2 cint2 sns2 1g
CB2 sns2 inj2 1g
VINJ2 inj2 0 dc 0 ac 0

* VMID op-amp loop
IVR3 vdd ibn3 10u
XB3 ibn3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB4 pb3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB5 pb3 pb3 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOTA vmid inm3 aout3 pb3 vdd 0 qtc_vref_ota
XCA3 aout3 0 cap_cmim w=20u l=20u
XMF3 mir3 aout3 rs3 0 sg13_lv_nmos w=40u l=0.5u ng=8 as=7.5p ad=6.8p ps=50u pd=43.4u
XMM3 mdio3 mir3 vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMMD3 mir3 mbc3 mdio3 vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XMB6 mbc3 ibn3 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 mbc3 mbc3 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCMB3 vdd mbc3 cap_cmim w=10u l=10u
XCM3 vdd mir3 cap_cmim w=6u l=6u
XR3 rs3 0 0 rppd w=1u l=129.5u b=0
LB3 rs3 inm3 1g
CB3 inm3 inj3 1g
VINJ3 inj3 0 dc 0 ac 0

* V/I follower loops, idle and at full scale, each broken at its feedback gate
.include benches/include/vi_probe.inc
VVIP vip 0 0.6
VINFS infs 0 0.443
IBP1 vdd ibp1 10u
XP1 vmid vmid vip d1p1 d1g1 d2p1 d2p1 ibp1 vdd 0 qtc_vi_probe
LP1 d1p1 d1g1 1g
CP1 d1g1 inj5 1g
VINJ5 inj5 0 dc 0 ac 0
IBP2 vdd ibp2 10u
XP2 vmid vmid vip d1p2 d1p2 d2p2 d2g2 ibp2 vdd 0 qtc_vi_probe
LP2 d2p2 d2g2 1g
CP2 d2g2 inj6 1g
VINJ6 inj6 0 dc 0 ac 0
IBP3 vdd ibp3 10u
XP3 infs vmid vip d1p3 d1g3 d2p3 d2p3 ibp3 vdd 0 qtc_vi_probe
LP3 d1p3 d1g3 1g
CP3 d1g3 inj7 1g
VINJ7 inj7 0 dc 0 ac 0
IBP4 vdd ibp4 10u
XP4 infs vmid vip d1p4 d1p4 d2p4 d2g4 ibp4 vdd 0 qtc_vi_probe
LP4 d2p4 d2g4 1g
CP4 d2g4 inj8 1g
VINJ8 inj8 0 dc 0 ac 0

* the blocks as the channel uses them, beside their opened copies
ILNAC vdd ib_lnac 10u
IVREFC vdd ib_vrefc 10u
CPMTC pmtc 0 5p
LPMTC pmtc inc 1n
XLNAC inc vmid loutc ib_lnac vdd 0 qtc_lna
XVREFC vmid vrefc vstartc ib_vrefc vdd 0 qtc_vref

.control
save v(lout) v(lamp) i(vlna) v(fout) v(famp) i(vlpf) v(cint2) v(sns2) v(rs3) v(inm3)
+ v(d1p1) v(d1g1) v(d2p2) v(d2g2) v(d1p3) v(d1g3) v(d2p4) v(d2g4)

* Phase margin is 180 less the phase lost between 1 kHz and the crossover, so the
* sign convention of each probe drops out.

* Middlebrook: voltage injection, then current injection
alter @vlna[acmag]=1
alter @vlpf[acmag]=1
ac dec 40 1k 3g
let tv_lna = -v(lamp)/v(lout)
let tv_lpf = -v(famp)/v(fout)
alter @vlna[acmag]=0
alter @vlpf[acmag]=0
alter @ilnai[acmag]=1
alter @ilpfi[acmag]=1
ac dec 40 1k 3g
let ti_lna = i(vlna)/(1 - i(vlna))
let ti_lpf = i(vlpf)/(1 - i(vlpf))
let t_lna = -({ac1.tv_lna}*ti_lna - 1)/({ac1.tv_lna} + ti_lna + 2)
let t_lpf = -({ac1.tv_lpf}*ti_lpf - 1)/({ac1.tv_lpf} + ti_lpf + 2)
meas ac f_lna when vdb(t_lna)=0 fall=1
meas ac p_lna find vp(t_lna) at=f_lna
meas ac q_lna find vp(t_lna) at=1k
meas ac f_lpf when vdb(t_lpf)=0 fall=1
meas ac p_lpf find vp(t_lpf) at=f_lpf
meas ac q_lpf find vp(t_lpf) at=1k
let d_lna = p_lna - q_lna
let pm_lna_deg = 180 - abs(d_lna - 2*pi*floor((d_lna + pi)/(2*pi)))*180/pi
let d_lpf = p_lpf - q_lpf
let pm_lpf_deg = 180 - abs(d_lpf - 2*pi*floor((d_lpf + pi)/(2*pi)))*180/pi
let pm_amps = min(pm_lna_deg, pm_lpf_deg)
print pm_lna_deg pm_lpf_deg

* broken loops
alter @ilnai[acmag]=0
alter @ilpfi[acmag]=0
alter @vinj2[acmag]=1
alter @vinj3[acmag]=1
alter @vinj5[acmag]=1
alter @vinj6[acmag]=1
alter @vinj7[acmag]=1
alter @vinj8[acmag]=1
ac dec 40 1k 3g
let t_rst = -v(cint2)/v(sns2)
let t_mid = -v(rs3)/v(inm3)
let t_vi1 = -v(d1p1)/v(d1g1)
let t_vi2 = -v(d2p2)/v(d2g2)
let t_vi1f = -v(d1p3)/v(d1g3)
let t_vi2f = -v(d2p4)/v(d2g4)
meas ac f_rst when vdb(t_rst)=0 fall=1
meas ac p_rst find vp(t_rst) at=f_rst
meas ac q_rst find vp(t_rst) at=1k
meas ac f_mid when vdb(t_mid)=0 fall=1
meas ac p_mid find vp(t_mid) at=f_mid
meas ac q_mid find vp(t_mid) at=1k

meas ac f_vi1 when vdb(t_vi1)=0 fall=1
meas ac p_vi1 find vp(t_vi1) at=f_vi1
meas ac q_vi1 find vp(t_vi1) at=1k
meas ac f_vi2 when vdb(t_vi2)=0 fall=1
meas ac p_vi2 find vp(t_vi2) at=f_vi2
meas ac q_vi2 find vp(t_vi2) at=1k
meas ac f_vi1f when vdb(t_vi1f)=0 fall=1
meas ac p_vi1f find vp(t_vi1f) at=f_vi1f
meas ac q_vi1f find vp(t_vi1f) at=1k
meas ac f_vi2f when vdb(t_vi2f)=0 fall=1
meas ac p_vi2f find vp(t_vi2f) at=f_vi2f
meas ac q_vi2f find vp(t_vi2f) at=1k
let d_rst = p_rst - q_rst
let pm_reset_deg = 180 - abs(d_rst - 2*pi*floor((d_rst + pi)/(2*pi)))*180/pi
let fc_reset_mhz = f_rst/1e6
let d_mid = p_mid - q_mid
let pm_vmid_deg = 180 - abs(d_mid - 2*pi*floor((d_mid + pi)/(2*pi)))*180/pi
let d_vi1 = p_vi1 - q_vi1
let pm_vi1_deg = 180 - abs(d_vi1 - 2*pi*floor((d_vi1 + pi)/(2*pi)))*180/pi
let d_vi2 = p_vi2 - q_vi2
let pm_vi2_deg = 180 - abs(d_vi2 - 2*pi*floor((d_vi2 + pi)/(2*pi)))*180/pi
let d_vi1f = p_vi1f - q_vi1f
let pm_vi1_fs_deg = 180 - abs(d_vi1f - 2*pi*floor((d_vi1f + pi)/(2*pi)))*180/pi
let d_vi2f = p_vi2f - q_vi2f
let pm_vi2_fs_deg = 180 - abs(d_vi2f - 2*pi*floor((d_vi2f + pi)/(2*pi)))*180/pi
let pm_vi = min(min(pm_vi1_deg, pm_vi2_deg), min(pm_vi1_fs_deg, pm_vi2_fs_deg))
let pm_min_deg = min(min({ac2.pm_amps}, pm_reset_deg), min(pm_vmid_deg, pm_vi))
print pm_reset_deg fc_reset_mhz pm_vmid_deg pm_vi1_deg pm_vi2_deg pm_vi1_fs_deg pm_vi2_fs_deg pm_min_deg
.endc
.end
