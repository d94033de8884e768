* qtc_integrator: V/I onto Cint with an always-on discharge
.subckt qtc_integrator IN VMID VSTART RELEASE ARM CINT IBN PWRUP VDD VSS

* bias, 5 uA NMOS units
XMN0a IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0b IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1a pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u

* mirror gate filter, 100 kOhm and 40 pF, pole near 40 kHz
* The mirrors' gates leak up to 2.5 nA (ff, 85 C) through XRF, so nbf settles that much times
* XRF below IBN after the bypass. A width moves about 1 % a mV of nbf: at 2 MOhm the channel read
* pC off for some 60 us after power-up, at 100 kOhm the offset is 0.2 mV and settles in 4 us.
XRF IBN nbf VSS rppd w=0.5u l=192u b=0
XCNF nbf VSS cap_cmim w=160u l=160u
XMSW IBN byb nbf VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-up detector and timers
* nok holds both timers at zero while VDD is under a PMOS diode plus an NMOS threshold over
* 0.86 (0.96 V at slow, 0.40 V at fast). The bias bypass (byb) ends 8 to 10 us later and the
* VMID filter's (PWRUP) 19 to 22 us later. XCE lifts nok with a supply that returns within
* 0.1 us, so a short dropout still clears the timers.
XMDP VDD pdp pdp VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRDA pdp pdv VSS rppd w=0.5u l=200u b=0
XRDB pdv VSS VSS rppd w=0.5u l=1200u b=0
XCD pdv VSS cap_cmim w=20u l=20u
XMDT nok pdv VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDU nok VSS VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCE VDD nok cap_cmim w=7u l=7u

* timers, about 90 nA each from pbias
XMTA tba pbias VDD VDD sg13_lv_pmos w=1u l=28u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZA tba nok VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTA tba VSS cap_cmim w=28u l=28u
XMTB tbv pbias VDD VDD sg13_lv_pmos w=1u l=28u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMZB tbv nok VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCTB tbv VSS cap_cmim w=47u l=47u
XMIP byb tba VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN byb tba VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMVP PWRUP tbv VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVN PWRUP tbv VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* discharge, 6 units (30 uA), never switched
XMD1 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6 CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* folding bias on 10 uA: a copy of the common-gate device over 200 mV of rppd
* The sinks under the common-gate stages then sit near 0.2 V at every corner, which
* leaves the VMID side's common-gate device out of triode against XMF2's low gate.
XMBC vbn pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMBD vbn vbn vbm VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRBD vbm VSS VSS rppd w=0.5u l=38.2u b=0

* input follower, IN side: folded flipped voltage follower, sources the signal current
* XMI1 and XMI2 run near weak inversion at 35 uA for a gm near Gm, so the sinks' and
* loads' noise reaches Cint about halved rather than multiplied. Their area is set by
* flicker.
XMI1 c1 vin s1 s1 sg13_lv_pmos w=320u l=1u ng=32 as=56p ad=54p ps=390u pd=370u
XMS1a c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1b c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1c c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1d c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1e c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1f c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1g c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1h c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1i c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1j c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1k c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1l c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1m c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1n c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The fold carries 30 uA, so that XMU1 lifts d1 against the larger XCF1 at the end of a
* large hit. XMG1 is twice as wide as the folding-bias copy to keep c1 near 0.2 V at that
* current, or the sinks under it leave saturation and the loop's DC gain, and Gm, fall.
XMG1 d1 vbn c1 VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25u pd=16.7u
XMU1a d1 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMU1b d1 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMU1c d1 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMF1a s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1b s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1c s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1d s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
* sized for 45+ deg at full scale on the drawn block
* Near 70 MHz the VMID-side follower no longer holds s2, so XRG stops loading s1 and the
* loop gain rises by some 10 dB. At full scale XMF1's gm put that peak above 0 dB.
XCF1 d1 VDD cap_cmim w=32u l=32u

* input follower, VMID side: sinks the signal current through an NMOS
XMI2 c2 VMID s2 s2 sg13_lv_pmos w=320u l=1u ng=32 as=56p ad=54p ps=390u pd=370u
XMS2a c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2b c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2c c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2d c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2e c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2f c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2g c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2h c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2i c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2j c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2k c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2l c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2m c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2n c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 30 uA fold, as on the IN side
XMG2 d2 vbn c2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25u pd=16.7u
XMU2a d2 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMU2b d2 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMU2c d2 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
* XMI2's 35 uA and some 20 uA in XMF2, whose gate must stay above XMG2's source
XMT2 s2 pbias VDD VDD sg13_lv_pmos w=80u l=4u ng=10 as=15.8p ad=13.6p ps=110u pd=92u
XMF2 s2 d2 VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
* sinks twice the signal at full scale
XCF2 d2 VSS cap_cmim w=34u l=34u

* Gm: 405 ohm between the followers, output mirror 1:2
* The mirror puts half of the follower's current and of its bias noise on Cint, and XMF1
* carries twice the signal in class AB. The units stay those of the headroom probe in
* the integrator testbench. At 1:5 with 170 ohm the two followers, tied that closely,
* broke into a common-mode relaxation of about 75 ns after a 20 pC hit. XRG is 20 ohm
* under 1/(2 Gm) because the followers' output resistance adds to it.
XRG s1 s2 VSS rppd w=4u l=6.1u b=0
XMOa CINT d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMOb CINT d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
* take the quiescent current back out
XMQa CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQb CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQc CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQd CINT nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input gate: the filter while ARM is low, VMID after
* Only the signal leaves Cint at ARM. The V/I's own zero-input current stays on Cint through
* the whole conversion, so the clock edge that raises ARM moves no charge.
XINVP armb ARM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN armb ARM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* about 100 ohm at slow, under a tenth of the follower input's noise
XSIN IN armb vin VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=2.8p ps=23.4u pd=21.2u
XSSH vin ARM VMID VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Cint, 40 pF
XCI CINT VSS cap_cmim w=163u l=163u

* reset amplifier: NMOS pair, CINT against VSTART, own outputs onto CINT while idle
* Tail and bias from a wide NMOS diode on 5 uA, so the tail needs little headroom under
* a pair that sits at 0.6 V at 1.08 V.
XMRB0 rbn pbias VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XMRB1 rbn rbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRT rtail rbn VSS VSS sg13_lv_nmos w=48u l=1u ng=12 as=9.52p ad=8.16p ps=67.2u pd=57.12u
XMRA rq CINT rtail VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=5.44p ps=40.8u pd=34.72u
XMRB rp VSTART rtail VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=5.44p ps=40.8u pd=34.72u

* diode loads with a cross-coupled pair at 5/8 of their size, which lifts the differential
* gain to the output gates by 2.7 and leaves the common mode on the diodes
XMRE rq rq VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMRF rp rp VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMRX rq rp VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.55p ad=1.7p ps=15.68u pd=10.68u
XMRY rp rq VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=2.55p ad=1.7p ps=15.68u pd=10.68u

* outputs, four times the diodes, cascoded
* The copy into the NMOS side is cascoded too, so its Vsd is referred to VDD like the
* diode it copies, and the offset does not follow the supply.
XMOP pcs rp VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 as=11.6p ad=10.9p ps=75.6u pd=69.4u
XMCP CINT pcg pcs VDD sg13_lv_pmos w=96u l=0.3u ng=24 as=17.0p ad=16.3p ps=115u pd=110u
XMNC qk rq VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMNK nm pcb qk VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMND nm nm VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMON ncs nm VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMCN CINT ncg ncs VSS sg13_lv_nmos w=32u l=0.3u ng=8 as=6.12p ad=5.44p ps=40.8u pd=34.72u

* slew boost: the excess of the VSTART side over the CINT side beyond 25 uA drives a
* second output PMOS at 24 times, so a low CINT is driven at several times the idle
* current. Fed back into the PMOS side's diode instead, it latched with the cross-coupled
* loads and held CINT at VDD.
* Clamped off while RELEASE is high, where the pair sits fully steered.
XMRG rw rp VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMRJ rw nm VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRK rw rbn VSS VSS sg13_lv_nmos w=20u l=1u ng=5 as=4.08p ad=3.4p ps=27.4u pd=22.72u
XMRL rw rw VSS VSS sg13_lv_nmos w=20u l=1u ng=4 as=4.25p ad=3.4p ps=27.4u pd=20.72u
XMRM rbd rw VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMSD rbd rbd VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 uA keeper, so the boost output turns off in a few ns instead of trailing in
* weak inversion for 100 ns
XMBK rbd pbias VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XMOS pcs rbd VDD VDD sg13_lv_pmos w=96u l=0.5u ng=24 as=17.0p ad=16.3p ps=115u pd=110u
XMRW rw RELEASE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode gate bias, the PMOS one referred to VDD
XMPB0 pcb pcb VDD VDD sg13_lv_pmos w=1.5u l=4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB1 pcb rbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCPB pcb VDD cap_cmim w=30u l=30u
XMNB0 ncb ncb VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNB1 ncb pbias VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XCNB ncb VSS cap_cmim w=30u l=30u

* release: cascode gates to the rails while RELEASE is high
XRIP relb RELEASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIN relb RELEASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP1 pcb relb pcg VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP2 pcg relb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN1 ncb relb ncg VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 ncb RELEASE ncg VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN3 ncg RELEASE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
