* qtc_integrator: V/I onto Cint with an always-on discharge
.subckt qtc_integrator IN VMID VSTART RELEASE ARM CINT IBN VDD VSS

* bias, 5 uA NMOS units
XMN0a IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0b IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1a pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u

* mirror gate filter, 2 Mohm and 10 pF, pole near 8 kHz
* The bias noise would otherwise count in full over the window. A triode MOS in place of
* XRF is smaller but its gate current, some nA at ff 85 C, shifts nbf by millivolts.
XRF IBN nbf VSS rppd w=0.5u l=3850u b=0
XCNF nbf VSS cap_cmim w=80u l=80u

* power-up bypass of the filter
* The 20 us filter would leave the mirrors unbiased for the first hits, so XMSW shorts
* it until por has charged, about 10 us after the supply is up.
XMPR por VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XCPR por VSS cap_cmim w=36u l=36u
XMIP porb por VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN porb por VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSW IBN porb nbf VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
* Gate area of XMI1 and XMI2 is set by flicker noise. Larger devices pull their fT
* down toward the 40 MHz loop crossing, so 80u/1u is the limit here.
XMI1 c1 vin s1 s1 sg13_lv_pmos w=80u l=1u ng=8 as=15p ad=14p ps=100u pd=92u
XMS1a c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1b c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1c c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1d c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1e c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1f c1 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1 d1 vbn c1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMU1 d1 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMF1a s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1b s1 d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XCF1 d1 VDD cap_cmim w=11u l=11u

* input follower, VMID side: sinks the signal current through an NMOS
XMI2 c2 VMID s2 s2 sg13_lv_pmos w=80u l=1u ng=8 as=15p ad=14p ps=100u pd=92u
XMS2a c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2b c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2c c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2d c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2e c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2f c2 nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2 d2 vbn c2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMU2 d2 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMT2 s2 pbias VDD VDD sg13_lv_pmos w=48u l=4u ng=6 as=9.5p ad=8.2p ps=66u pd=55u
XMF2 s2 d2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* sized for 45+ deg with the full-scale current in XMF2
XCF2 d2 VSS cap_cmim w=21u l=21u

* Gm: 850 ohm between the followers, output mirror 1:1
XRG s1 s2 VSS rppd w=2u l=6.4u b=0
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

* reset switch to VSTART, on while RELEASE is low
XMR CINT RELEASE VSTART VDD sg13_lv_pmos w=160u l=0.13u ng=16 as=17p ad=17p ps=180u pd=180u
.ends
