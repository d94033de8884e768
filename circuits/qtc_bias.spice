* qtc_bias: 10 uA from the IREF pin mirrored to every block
.subckt qtc_bias IREF IB_LNA IB_LPF IB_DISC IB_INT IB_WC IB_VREF VDD VSS

* reference diode, 2u/2u sits near 0.47 V at 10 uA
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 PG IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS diode and one output a block
* Long L keeps the outputs flat against the 0.4 to 0.6 V that each block's own diode sits at.
XMP0 PG PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP1 IB_LNA PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP2 IB_LPF PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP3 IB_DISC PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP4 IB_INT PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP5 IB_WC PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP6 IB_VREF PG VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* gate held to VDD so that supply ripple leaves Vsg alone
XCPG VDD PG cap_cmim w=10u l=10u
* reference held against IREF pin noise
XCNG IREF VSS cap_cmim w=10u l=10u
.ends
