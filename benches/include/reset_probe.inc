* Copy of the reset amplifier of qtc_integrator with its sense gate brought out
* Keep it in step with circuits/qtc_integrator.spice. The load is the integrator's own
* Cint and discharge, biased from IBN without the filter.
.subckt qtc_reset_probe SENSE VSTART RELEASE CINT IBN VDD VSS
XMN0a IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN0b IBN IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1a pbias IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b pbias IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP0 pbias pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XMD1 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD5 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD6 CINT IBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCI CINT VSS cap_cmim w=163u l=163u

* reset amplifier: NMOS pair, CINT against VSTART, own outputs onto CINT while idle
* Tail and bias from a wide NMOS diode on 5 uA, so the tail needs little headroom under
* a pair that sits at 0.6 V at 1.08 V.
XMRB0 rbn pbias VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XMRB1 rbn rbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRT rtail rbn VSS VSS sg13_lv_nmos w=48u l=1u ng=12 as=9.52p ad=8.16p ps=67.2u pd=57.12u
XMRA rq SENSE rtail VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=5.44p ps=40.8u pd=34.72u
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
XMQC qk rq VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMQK nm pcb qk VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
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
XMBD rbd rbd VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
