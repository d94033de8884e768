ibaqt noise: .noise of the front end and the V/I into a held Cint
* The reset switch is open and the V/I charges Cint, as in the gate. Cint is held at a
* mid level by VSENSE, and HSENSE turns the current into it into a voltage.

VSUP vdd_pin 0 {vdd}
.include benches/include/pins.inc

* PMT: ac current out of IN, 5 pF, 1 nH
IPMT pmt 0 dc 0 ac 1
CPMT pmt 0 5p
LPMT pmt in_pin 1n

xbias iref_pin ib_lna ib_lpf ib_disc ib_int ib_wc ib_vref vdd_pin 0 qtc_bias
xlna in_pin vmid_pin lna_out ib_lna vdd_pin 0 qtc_lna
xdisc lna_out vth_pin disc ib_disc vdd_pin 0 qtc_disc
xlpf lna_out lpf_out ib_lpf vdd_pin 0 qtc_lpf
xvref vmid_pin vref vstart ib_vref vdd_pin 0 qtc_vref
xint lpf_out vmid_pin vstart rel arm cint ib_int vdd_pin 0 qtc_integrator
XDWC ib_wc ib_wc 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW1 in_pin 0 cparasitic c=100f
XW2 lna_out 0 cparasitic c=50f
XW3 lpf_out 0 cparasitic c=30f

* released, V/I on Cint
VREL rel 0 {vdd}
VARM arm 0 0
VSENSE cint 0 0.45
HSENSE nout 0 VSENSE 1k

.control
noise v(nout) ipmt dec 20 1k 1g 1
set filetype=ascii
setplot noise1
write noise.raw
.endc
.end
