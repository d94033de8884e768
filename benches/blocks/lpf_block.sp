ibaqt lpf_block: Sallen-Key filter driven from a low-impedance source

* supply, bias
Vsupply supply 0 dc {vdd} ac 0
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Ibias_lpf vdd ib_lpf 10u

* source: 50 pC LNA output shape on VMID, 10 ohm
Vsig sig_src 0 dc 0.35 ac 1 pwl(0 0.35 100n 0.35 110n 0.7675 130n 0.35)
Rsig sig_src fin 10

* filter, supply current through Vsense_lpf
Vsense_lpf vdd vdd_lpf 0
Xlpf fin fout ib_lpf vdd_lpf 0 qtc_lpf

* load: integrator input gate and wire
XMint_gate vdd fout vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWfout fout 0 cparasitic c=50f

.control
save v(fin) v(fout) i(vsense_lpf)

* resting output against its input
op
let lpf_offset_mv = 1000*(v(fout) - v(fin))
print lpf_offset_mv

* response, corner and Q from the -90 degree point
ac dec 50 1k 1g
let response = v(fout)/v(fin)
let response_mag = mag(response)
let response_ph = 180/pi*cph(response)
meas ac lpf_gain_dc find response_mag at=1k
meas ac f0 when response_ph=-90
let lpf_fc_mhz = f0/1e6
meas ac peak_at_f0 find response_mag at=f0
let lpf_q = peak_at_f0/lpf_gain_dc
print lpf_fc_mhz lpf_q

* supply rejection
alter @vsig[acmag]=0
alter @vsupply[acmag]=1
ac dec 20 1k 1g
let ripple = mag(v(fout))
meas ac ripple_50m find ripple at=50meg
let lpf_psrr_db = -20*log10(ripple_50m)
print lpf_psrr_db

* output noise
alter @vsupply[acmag]=0
alter @vsig[acmag]=1
delete all
noise v(fout) vsig dec 1 100k 1meg
setplot previous
let lpf_noise_100k_nv = onoise_spectrum[0]*1e9
let lpf_noise_nv = onoise_spectrum[1]*1e9
print lpf_noise_100k_nv lpf_noise_nv
save v(fout) i(vsense_lpf)

* idle current and the 50 pC shape
tran 0.1n 1u
meas tran lpf_idle_a find i(vsense_lpf) at=95n
let lpf_i_ma = (lpf_idle_a + 10u)*1000
print lpf_i_ma
meas tran base find v(fout) at=95n
meas tran top max v(fout) from=100n to=400n
let lpf_peak_mv = (top - base)*1000
print lpf_peak_mv
let excess = v(fout) - base
let charge = integ(excess)
meas tran total find charge at=1u
meas tran t1pct when charge=total/100
let lpf_delay_ns = (t1pct - 100n)*1e9
print lpf_delay_ns
.endc

.end
