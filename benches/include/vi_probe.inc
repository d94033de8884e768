* Copy of the V/I core of qtc_integrator with its two follower loops brought out
* Keep it in step with circuits/qtc_integrator.spice.
* V/I follower loops, each broken between cascode drain and feedback gate, at idle and at full scale
* V/I core as in qtc_integrator, with the two follower loops brought out. D1 and D2
* are the cascode drains with their compensation caps, D1G and D2G the gates of the
* feedback devices. Dummy gates on D1 and D2, their drains following s1 and s2,
* keep the real load on the drain side when a loop is broken there.
.subckt qtc_vi_probe IN VMID VI D1 D1G D2 D2G IBN VDD VSS
XMN0a IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0b IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1a pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b pbias nbf VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XRF IBN nbf VSS rppd w=0.5u l=3850u b=0
XCNF nbf VSS cap_cmim w=80u l=80u
XMBC vbn pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMBD1 vbn vbn vbm VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBD2 vbm vbm VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* IN follower
XMI1 c1 IN s1 s1 sg13_lv_pmos w=80u l=1u ng=8 as=15p ad=14p ps=100u pd=92u
XMS1 c1 nbf VSS VSS sg13_lv_nmos w=12u l=4u ng=6 as=2.3p ad=2.3p ps=17u pd=17u
XMG1 D1 vbn c1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMU1 D1 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMF1a s1 D1G VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1b s1 D1G VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XCF1 D1 VDD cap_cmim w=11u l=11u
EF1 s1d VSS s1 VSS 1
XMF1da s1d D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMF1db s1d D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u

* VMID follower
XMI2 c2 VMID s2 s2 sg13_lv_pmos w=80u l=1u ng=8 as=15p ad=14p ps=100u pd=92u
XMS2 c2 nbf VSS VSS sg13_lv_nmos w=12u l=4u ng=6 as=2.3p ad=2.3p ps=17u pd=17u
XMG2 D2 vbn c2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMU2 D2 pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMT2 s2 pbias VDD VDD sg13_lv_pmos w=48u l=4u ng=6 as=9.5p ad=8.2p ps=66u pd=55u
XMF2 s2 D2G VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCF2 D2 VSS cap_cmim w=21u l=21u
EF2 s2d VSS s2 VSS 1
XMF2d s2d D2 VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Gm resistor and output mirror into VI
XRG s1 s2 VSS rppd w=2u l=6.4u b=0
XMOa VI D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMOb VI D1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XMQ VI nbf VSS VSS sg13_lv_nmos w=8u l=4u ng=4 as=1.5p ad=1.5p ps=11u pd=11u
.ends
