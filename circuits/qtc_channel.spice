* qtc_channel: the analog channel, its logic buffers and wire loads
* The sequencer (qtc_seq) sits outside, on the *_D nets, through the bench's bridges.
.include sg13g2_stdcell.spice

.subckt qtc_channel VDD VSS IN VMID VTH CAL IREF OUT DISC_D BELOW_D OUT_D RELEASE_D ARM_D CALEN_D

* supply decoupling
XDECAP VDD VSS qtc_decap

* bias
XBIAS IREF IB_LNA IB_LPF IB_DISC IB_INT IB_WC IB_VREF VDD VSS qtc_bias

* front end
XCAL CAL IN CALEN VMID VDD VSS qtc_cal
XLNA IN VMID LNA_OUT IB_LNA VDD VSS qtc_lna
XDISC LNA_OUT VTH DISC IB_DISC VDD VSS qtc_disc
XLPF LNA_OUT LPF_OUT IB_LPF VDD VSS qtc_lpf

* integrator, levels and width comparator
XVREF VMID VREF VSTART IB_VREF PWRUP VDD VSS qtc_vref
XINT LPF_OUT VMID VSTART RELEASE ARM CINT IB_INT PWRUP VDD VSS qtc_integrator
XWC CINT VREF BELOW IB_WC VDD VSS qtc_wcomp

* comparator outputs into the logic
XBDISC DISC_D DISC VDD VSS sg13g2_buf_1
XBBELOW BELOW_D BELOW VDD VSS sg13g2_buf_1

* logic outputs into the analog blocks and the pin
XBREL RELEASE RELEASE_D VDD VSS sg13g2_buf_2
XBARM ARM ARM_D VDD VSS sg13g2_buf_2
XBCAL CALEN CALEN_D VDD VSS sg13g2_buf_1
XBOUT OUT OUT_D VDD VSS sg13g2_buf_4

* estimated wire loads between blocks; the integrator's own come from its extraction
XW1 IN VSS cparasitic c=100f
XW2 LNA_OUT VSS cparasitic c=50f
XW3 LPF_OUT VSS cparasitic c=30f
XW5 VSTART VSS cparasitic c=50f
XW6 VREF VSS cparasitic c=30f
XW7 VMID VSS cparasitic c=80f
XW8 VTH VSS cparasitic c=30f
XW9 RELEASE VSS cparasitic c=20f
XW10 ARM VSS cparasitic c=20f
XW11 OUT VSS cparasitic c=30f
XW12 PWRUP VSS cparasitic c=30f
.ends
