* qtc_cal: charge injection at IN through Ccal and a T-switch
.subckt qtc_cal CAL IN CALEN VMID VDD VSS

* 8 pF, so 125 mV on CAL is 1 pC
XCCAL CAL X cap_cmim w=73u l=73u

* series switch, on in test mode
* About 120 ohm at 1.08 V, so Ccal settles in 1 ns against the 15 ns edge of the tester.
XMS X CALEN IN VSS sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* shunt to VMID while off
* X rests at the level of IN, so closing the series switch draws no charge. Wide enough
* that a 1 ns, 1 V step on CAL moves X by under 0.2 V, so the series switch never sees a
* source below its gate.
XMSH X CALEN_B VMID VSS sg13_lv_nmos w=40u l=0.13u ng=4 as=6.8p ad=5.6p ps=44.5u pd=42.2u

* CALEN inverter
XMIP CALEN_B CALEN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN CALEN_B CALEN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
