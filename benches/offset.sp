ibaqt offset: discriminator trip point referred to the 50 ohm input, slow ramp at IN
.include sg13g2_stdcell.spice

VSUP vdd_pin 0 {vdd}
.include benches/include/pins.inc

* front end as in the channel, with the filter as the LNA's load
XBIAS iref_pin ib_lna ib_lpf ib_disc ib_int ib_wc ib_vref vdd_pin 0 qtc_bias
XLNA in_pin vmid_pin lna_out ib_lna vdd_pin 0 qtc_lna
XDISC lna_out vth_pin disc ib_disc vdd_pin 0 qtc_disc
XLPF lna_out lpf_out ib_lpf vdd_pin 0 qtc_lpf
XBD disc_d disc vdd_pin 0 sg13g2_buf_1
XW1 in_pin 0 cparasitic c=100f
XW2 lna_out 0 cparasitic c=50f
* unused bias outputs into diodes like the blocks' own
XD1 ib_int ib_int 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD2 ib_wc ib_wc 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD3 ib_vref ib_vref 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* anode current ramp: IN from 2 mV above VMID to 3 mV below in 30 us, 5 pF and 1 nH as the PMT
IPMT pmt 0 pwl(0 -40u 1u -40u 31u 60u)
CPMT pmt 0 5p
LPMT pmt in_pin 1n

.control
save v(disc_d) v(vmid_pin) v(in_pin)
tran 10n 31u
let depth = (v(vmid_pin) - v(in_pin))*1000
meas tran trip_mv find depth when v(disc_d)=0.5 rise=1
.endc
.end
