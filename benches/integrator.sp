integrator alone on the channel's front end: width against charge, 0.5 to 50 pC
.include sg13g2_stdcell.spice
.include circuits/qtc_bias.spice
.include circuits/qtc_lna.spice
.include circuits/qtc_lpf.spice
.include circuits/qtc_vref.spice
.include circuits/qtc_wcomp.spice

* supply and VMID pin
VDD vdd 0 {vdd}
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* bias: ideal 10 uA for the integrator side, the bias block for the front end
* The filter's 50 pC peak follows its bias current (0.5 mV lower at fast from the bias block
* than from an ideal 10 uA), so the front end takes the channel's own mirror.
IBI vdd ibi 10u
IBV vdd ibv 10u
IBW vdd ibw 10u
IREF 0 iref 10u
RIREF iref 0 1meg
XB iref ibl ibf ib_disc ib_int ib_wc ib_vref vdd 0 qtc_bias

* PMT: 5 pF, 1 nH bond wire, hits of 10 ns rise and 20 ns fall drawn out of IN
* In the channel RELEASE follows DISC a few ns into the pulse, so each hit starts 5 ns
* before its RELEASE.
CPMT pmt 0 5p
LPMT pmt in 1n
IH1 pmt 0 pwl(0 0 1495n 0 1505n 33.3333u 1525n 0)
IH2 pmt 0 pwl(0 0 2495n 0 2505n 66.6667u 2525n 0)
IH3 pmt 0 pwl(0 0 3495n 0 3505n 133.333u 3525n 0)
IH4 pmt 0 pwl(0 0 4495n 0 4505n 333.333u 4525n 0)
IH5 pmt 0 pwl(0 0 5495n 0 5505n 666.667u 5525n 0)
IH6 pmt 0 pwl(0 0 6495n 0 6505n 1.33333m 6525n 0)
IH7 pmt 0 pwl(0 0 7495n 0 7505n 2.33333m 7525n 0)
IH8 pmt 0 pwl(0 0 8495n 0 8505n 3.33333m 8525n 0)

* LNA and filter with the channel's wire loads
* The discriminator and the CAL switch are left off. As loads on LNA_OUT and IN they moved
* the 50 pC filter peak by 0.02 mV at fast.
XLNA in vmid lna_out ibl vdd 0 qtc_lna
XLPF lna_out lpf_out ibf vdd 0 qtc_lpf
XW1 in 0 cparasitic c=100f
XW2 lna_out 0 cparasitic c=50f
XW3 lpf_out 0 cparasitic c=30f

* RELEASE and ARM from kit buffers, a conversion every 1 us from 0.5 us
VREL relsrc 0 pulse(0 {vdd} 500n 0.1n 0.1n 849.9n 1u)
VARM armsrc 0 pulse(0 {vdd} 910n 0.1n 0.1n 439.9n 1u)
XBR rel relsrc vdd 0 sg13g2_buf_1
XBA arm armsrc vdd 0 sg13g2_buf_1

XV vmid vref vstart ibv pwrup vdd 0 qtc_vref
XI lpf_out vmid vstart rel arm cint ibi pwrup vdd 0 qtc_integrator
XW cint vref below ibw vdd 0 qtc_wcomp
XWL below 0 cparasitic c=20f

* copy of XMF1 on the extracted nets
* The extracted devices are renumbered and cannot be probed, so a copy of XMF1a (same size,
* model and corner) is held at the voltages of d1, s1 and VDD, and its PSP vsat (Vsd less
* Vdsat) is read instead. On the schematic it equals XMF1a's own.
BMG xmf1_g 0 v=v(xi.d1)
BMD xmf1_d 0 v=v(xi.s1)
XMF1 xmf1_d xmf1_g vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u

* At ss and -20 C the operating point failed to converge on some extractions, and the
* transient start that ngspice falls back on left VMID and CINT far off. A 1 Tohm path
* from every node to ground lets gmin stepping converge.
.option rshunt=1e12

.control
save v(cint) v(below) v(vref) v(vstart) v(vmid) v(lpf_out) v(xi.d1) v(xi.s1) @n.xmf1.nsg13_lv_pmos[vsat]
* Steps are capped at 2 ns. Against 0.5 ns the widths moved by 0.06 ns or less and INL by
* 0.002 % at every corner, in half the run time.
tran 2n 9400n

* widths from RELEASE to BELOW, within ARM
meas tran tb0 when v(below)=0.5 rise=1 from=910n to=1350n
meas tran tb1 when v(below)=0.5 rise=1 from=1910n to=2350n
meas tran tb2 when v(below)=0.5 rise=1 from=2910n to=3350n
meas tran tb3 when v(below)=0.5 rise=1 from=3910n to=4350n
meas tran tb4 when v(below)=0.5 rise=1 from=4910n to=5350n
meas tran tb5 when v(below)=0.5 rise=1 from=5910n to=6350n
meas tran tb6 when v(below)=0.5 rise=1 from=6910n to=7350n
meas tran tb7 when v(below)=0.5 rise=1 from=7910n to=8350n
meas tran tb8 when v(below)=0.5 rise=1 from=8910n to=9350n
let w0=(tb0-500e-9)*1e9
let w1=(tb1-1500e-9)*1e9
let w2=(tb2-2500e-9)*1e9
let w3=(tb3-3500e-9)*1e9
let w4=(tb4-4500e-9)*1e9
let w5=(tb5-5500e-9)*1e9
let w6=(tb6-6500e-9)*1e9
let w7=(tb7-7500e-9)*1e9
let w8=(tb8-8500e-9)*1e9

* least-squares line through the eight hits
let qa=vector(8)
let wa=vector(8)
let qa[0]=0.5
let wa[0]=w1
let qa[1]=1
let wa[1]=w2
let qa[2]=2
let wa[2]=w3
let qa[3]=5
let wa[3]=w4
let qa[4]=10
let wa[4]=w5
let qa[5]=20
let wa[5]=w6
let qa[6]=35
let wa[6]=w7
let qa[7]=50
let wa[7]=w8
let mq=mean(qa)
let mw=mean(wa)
let slope=mean((qa-mq)*(wa-mw))/mean((qa-mq)*(qa-mq))
let res=wa-(mw+slope*(qa-mq))
let inl_pct=100*vecmax(abs(res))/(slope*49.5)
let ns_per_pc=slope
let w0_ns=w0
echo "inl_pct = $&inl_pct"
echo "ns_per_pc = $&ns_per_pc"
echo "w0_ns = $&w0_ns"
echo "widths $&w0 $&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&w7 $&w8"

* 50 pC hit: filter peak over VMID and XMF1's least margin before ARM
let lpf_excess=v(lpf_out)-v(vmid)
meas tran lpf_peak max lpf_excess from=8495n to=8910n
meas tran xmf1_margin min @n.xmf1.nsg13_lv_pmos[vsat] from=8495n to=8910n
let lpf_peak_mv=lpf_peak*1000
let xmf1_headroom_mv=xmf1_margin*1000
echo "lpf_peak_mv = $&lpf_peak_mv"
echo "xmf1_headroom_mv = $&xmf1_headroom_mv"

* A missing d1 or s1 would become a new node that rshunt holds at 0 V, and the copy would
* read a margin near VDD. Such a run is voided.
meas tran d1_rest find v(xi.d1) at=499n
meas tran s1_rest find v(xi.s1) at=499n
if d1_rest < 0.1 | s1_rest < 0.1
  echo "Error: d1 or s1 of the integrator rests at 0 V, so the XMF1 copy has no real bias"
end

* Cint against VSTART just before each RELEASE, after a hit's 150 ns reset, less its level
* before the first conversion
let rest=v(cint)-v(vstart)
meas tran rest0 find rest at=499n
meas tran rest1 find rest at=1499n
meas tran rest2 find rest at=2499n
meas tran rest3 find rest at=3499n
meas tran rest4 find rest at=4499n
meas tran rest5 find rest at=5499n
meas tran rest6 find rest at=6499n
meas tran rest7 find rest at=7499n
meas tran rest8 find rest at=8499n
let residue=vector(8)
let residue[0]=abs(rest1-rest0)
let residue[1]=abs(rest2-rest0)
let residue[2]=abs(rest3-rest0)
let residue[3]=abs(rest4-rest0)
let residue[4]=abs(rest5-rest0)
let residue[5]=abs(rest6-rest0)
let residue[6]=abs(rest7-rest0)
let residue[7]=abs(rest8-rest0)
let reset_residue_mv=vecmax(residue)*1000
echo "reset_residue_mv = $&reset_residue_mv"
.endc
.end
