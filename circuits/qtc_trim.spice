* qtc_trim: held current into the filter that cancels the front end's offset at the V/I's input
.subckt qtc_trim SENSE VMID RELEASE TRIM IBN VDD VSS

* bias, 10 uA
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1 pb IBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2 pb pb VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCB VDD pb cap_cmim w=40u l=40u

* power-up detector, as in the integrator
XMPR por VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XCPR por VSS cap_cmim w=18u l=18u
* the fast mode ends late on por, once the bias and the loop have settled
XMKP porl por VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKN porl por VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XMJP porn porl VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJN porn porl VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the integrator held at its resting level until the front end has come up, early on por,
* because the front end's swing at power-up would wind it up against a rail
XMEP pore por VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XMEN pore por VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense path, opened while the channel is released
* The amplifier keeps running on the levels held in CS and CR, so nothing in the loop switches
* at the release but these gates, and the hit never reaches the integrator. VMID is held through
* a copy of the sense gate, so that the two gates' charge lands on both inputs alike.
XRIP relb RELEASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRIN relb RELEASE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN SENSE relb swf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSF swf sf VSS rppd w=0.5u l=95.9u b=0
XSBF swf porl sf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCS sf VSS cap_cmim w=81.5u l=81.5u
* 50 kOhm and 10 pF, 0.5 us, ahead of the sensed level: the filter's output has begun to rise
* by the time RELEASE opens the gates, and RSF keeps that edge out of the held level. Its noise
* is in the loop, which sets its value. It is bypassed while the loop runs fast at power-up.
XSR VMID relb sr VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCR sr VSS cap_cmim w=81.5u l=81.5u

* integrator: PMOS pair into a long NMOS mirror, then a common source with CH as its
* Miller capacitor, 20 uA and 7.5 uA at the mirror's density, so that o1 rests at md
* The pair and loads are large for offset, which is what the step at ARM is left with, and
* for flicker, which the held level keeps from the band below the loop's crossover.
* A single stage onto CH had a gain of 160 and left HOLD's swing as offset at SENSE.
XMT tail pb VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=4.1p ad=2.7p ps=33u pd=17u
XM1 md sf tail tail sg13_lv_pmos w=240u l=8u ng=24 as=45p ad=42p ps=300u pd=276u
XM2 o1 sr tail tail sg13_lv_pmos w=240u l=8u ng=24 as=45p ad=42p ps=300u pd=276u
XM3 md md VSS VSS sg13_lv_nmos w=12u l=12u ng=2 as=2.72p ad=2.04p ps=16.68u pd=12.68u
XM4 o1 md VSS VSS sg13_lv_nmos w=12u l=12u ng=2 as=2.72p ad=2.04p ps=16.68u pd=12.68u
XM5 hold o1 VSS VSS sg13_lv_nmos w=9u l=12u ng=2 as=2.04p ad=1.53p ps=13.2u pd=9.7u
XM6 hold pb VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 40 pF in all, with about 1/gm of the common source in series against its right-half-plane
* zero. Until the supply is up, all but 0.07 pF of it hangs from a copy of o1's level instead
* of o1, so the loop settles some 30 times faster on the same pair and keeps its offset. The
* common source is small, because its gate is most of what the fast loop has to move.
XCHA hold hz cap_cmim w=7u l=7u
XCHB hold hb cap_cmim w=162.6u l=162.6u
XRZ hz o1 VSS rppd w=0.5u l=9u b=0
XSHN hb porn hz VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSHF hb porl o1r VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSE1 hold pore o1r VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSE2 o1 pore o1r VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5R o1r o1r VSS VSS sg13_lv_nmos w=9u l=12u ng=2 as=2.04p ad=1.53p ps=13.2u pd=9.7u
XM6R o1r pb VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* correction: degenerated NMOS, mirrored into the filter, against a resistor sink
* About 30 uS from HOLD to TRIM and +-4 uA around the sink's 4 uA; the filter's 1 kOhm
* turns that into +-4 mV at the V/I's input, six sigma of the front end's offset.
XMC cd hold cs VSS sg13_lv_nmos w=8u l=4u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XRD cs VSS VSS rppd w=0.5u l=38.3u b=0
* the mirror degenerated against its flicker, which the filter passes at 1 kOhm
XMCD cd cd ed VDD sg13_lv_pmos w=8u l=8u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XRED VDD ed VSS rppd w=0.5u l=76.7u b=0
XMCO TRIM cd eo VDD sg13_lv_pmos w=8u l=8u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XREO VDD eo VSS rppd w=0.5u l=76.7u b=0
XRK TRIM VSS VSS rppd w=0.5u l=168u b=0
.ends qtc_trim
