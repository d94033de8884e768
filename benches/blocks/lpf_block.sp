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

* buffer loop probe: the filter built from its amplifier and network, with the
* loop opened at the amplifier output by Vloop_lpf (voltage) and Iloop_lpf (current)
Ibias_lpf_s vdd ib_lpf_s 10u
Vsig_s sig_src_s 0 0.35
Rsig_s sig_src_s fin_s 10
XR1_s fin_s node1_s 0 rppd w=4u l=7.423u b=0
XR2_s node1_s node2_s 0 rppd w=4u l=7.423u b=0
XC4_s node1_s fout_s cap_cmim w=184.6u l=184.6u
XC3_s node2_s 0 cap_cmim w=171u l=171u
XAmp_s node2_s fout_s amp_s ib_lpf_s vdd 0 qtc_lpf_amp
Vloop_lpf fout_s amp_s dc 0 ac 0
Iloop_lpf 0 fout_s dc 0 ac 0
XMint_gate_s vdd fout_s vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWfout_s fout_s 0 cparasitic c=50f

.control
save v(fin) v(fout) v(fout_s) v(amp_s) i(vsense_lpf) i(vloop_lpf)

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

* loop gain, voltage then current injection (Middlebrook)
alter @vsupply[acmag]=0
alter @vloop_lpf[acmag]=1
ac dec 40 1k 3g
let tv = -v(amp_s)/v(fout_s)
alter @vloop_lpf[acmag]=0
alter @iloop_lpf[acmag]=1
ac dec 40 1k 3g
let id = i(vloop_lpf)
let ti = id/(1-id)
let loop = -({ac3.tv}*ti - 1)/({ac3.tv} + ti + 2)
let loop_db = vdb(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0
let lpf_ugf_mhz = ugf/1e6
meas ac lpf_pm_deg find loop_ph at=ugf
meas ac loop_dc_db find loop_db at=1k
print lpf_ugf_mhz

* output noise
alter @iloop_lpf[acmag]=0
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
