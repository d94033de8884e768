ibaqt lna_block: LNA with the filter and discriminator gate as load

* supply, bias and VMID pin
Vsupply supply 0 dc {vdd} ac 0
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Vvmid vmid_src 0 0.35
Rvmid vmid_src vmid 10
Cvmid vmid 0 1u
Ibias_lna vdd ib_lna 10u
Ibias_lpf vdd ib_lpf 10u

* PMT port: anode current with 5 pF, 1 nH bond wire
Ipmt pmt 0 dc 0 ac 1 pwl(0 0 100n 0 110n 133.3u 130n 0)
Cpmt pmt 0 5p
Lbond pmt in 1n
Itest 0 in dc 0 ac 0

* LNA, supply current through Vsense_lna
Vsense_lna vdd vdd_lna 0
Xlna in vmid lout ib_lna vdd_lna 0 qtc_lna

* load: filter, discriminator gate, wire
Xlpf lout fout ib_lpf vdd 0 qtc_lpf
XMdisc_gate vdd lout vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWlout lout 0 cparasitic c=50f
XMint_gate vdd fout vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWfout fout 0 cparasitic c=50f

.control
save v(in) v(vmid) v(lout) i(vsense_lna)

* resting output against VMID
op
let lna_base_mv = 1000*(v(lout) - v(vmid))
print lna_base_mv

* signal path
ac dec 20 1k 1g
let gain = (v(lout)-v(vmid))/(v(in)-v(vmid))
let gain_re = real(gain)
let zin = mag(v(in))
let gain_mag = mag(v(lout)/v(in))
meas ac lna_gain find gain_re at=1k
meas ac lna_rin_ohm find zin at=1meg
meas ac sig_50m find gain_mag at=50meg
meas ac sig_1m find gain_mag at=1meg

* supply rejection
alter @ipmt[acmag]=0
alter @vsupply[acmag]=1
ac dec 20 1k 1g
let ripple = mag(v(lout))
meas ac ripple_50m find ripple at=50meg
let lna_psrr_db = 20*log10(ac1.sig_50m/ripple_50m)
let lna_psrr_out_db = -20*log10(ripple_50m)
print lna_psrr_db lna_psrr_out_db

* input impedance at IN with the PMT port in place, from 1 to 100 MHz
alter @vsupply[acmag]=0
alter @ipmt[acmag]=0
alter @itest[acmag]=1
ac dec 20 1meg 100meg
let zin_mag = mag(v(in))
meas ac lna_zin_min_ohm min zin_mag
meas ac lna_zin_max_ohm max zin_mag
let lna_zin_100m_ohm = zin_mag[length(zin_mag)-1]
print lna_zin_min_ohm lna_zin_max_ohm lna_zin_100m_ohm

* noise at IN
alter @itest[acmag]=0
alter @ipmt[acmag]=1
delete all
noise v(lout) ipmt dec 1 100k 10meg
setplot previous
let density = onoise_spectrum/ac1.sig_1m*1e9
let lna_noise_100k_nv = density[0]
let lna_noise_nv = density[1]
let lna_noise_10m_nv = density[2]
print lna_noise_100k_nv lna_noise_nv lna_noise_10m_nv

* flicker corner, taking the 10 MHz density as the white floor
let lna_fcorner_khz = 100*(lna_noise_100k_nv^2 - lna_noise_10m_nv^2)/lna_noise_10m_nv^2
print lna_fcorner_khz
save v(lout) i(vsense_lna)

* idle current and the 2 pC pulse
tran 0.1n 400n
meas tran lna_idle_a find i(vsense_lna) at=95n
let lna_i_ma = (lna_idle_a + 10u)*1000
print lna_i_ma
meas tran base find v(lout) at=95n
meas tran top max v(lout) from=100n to=200n
let lna_peak_2pc_mv = (top - base)*1000
print lna_peak_2pc_mv
meas tran crossing when v(lout)=base+1.5m rise=1
let lna_vth_delay_ns = (crossing - 100n)*1e9
print lna_vth_delay_ns
.endc

.end
