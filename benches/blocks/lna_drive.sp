ibaqt lna_drive: LNA output current and compression at 50 pC

* supply, bias and VMID pin
Vsupply supply 0 {vdd}
Rsupply supply supply_r 1
Lsupply supply_r vdd 1n
Vvmid vmid_src 0 0.35
Rvmid_50 vmid_src vmid_50 10
Cvmid_50 vmid_50 0 1u
Rvmid_2 vmid_src vmid_2 10
Cvmid_2 vmid_2 0 1u

* 50 pC and 2 pC hits, each on its own channel; triangle 10 ns rise, 20 ns fall
Ipmt_50 pmt_50 0 pwl(0 0 100n 0 110n 3.333m 130n 0)
Ipmt_2 pmt_2 0 pwl(0 0 100n 0 110n 133.3u 130n 0)

* LNA built from its amplifier and network, amplifier output current through Vout_50
Ibias_50 vdd ib_50 10u
Ibias_lpf_50 vdd ib_lpf_50 10u
Cpmt_50 pmt_50 0 5p
Lbond_50 pmt_50 in_50 1n
XRterm_50 in_50 vmid_50 0 rppd w=10u l=3.577u b=0
XRin_50 in_50 inm_50 0 rppd w=8u l=2.808u b=0
XRf_50 inm_50 lout_50 0 rppd w=8u l=7.423u b=0
XRhf_50 in_50 hf_50 0 rppd w=10u l=5.5u b=0
XChf_50 hf_50 vmid_50 cap_cmim w=232u l=232u
XAmp_50 vmid_50 inm_50 amp_50 ib_50 vdd 0 qtc_lna_amp
Vout_50 amp_50 lout_50 0
Xlpf_50 lout_50 fout_50 ib_lpf_50 vdd 0 qtc_lpf
XMdisc_gate_50 vdd lout_50 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWlout_50 lout_50 0 cparasitic c=50f
XMint_gate_50 vdd fout_50 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWfout_50 fout_50 0 cparasitic c=50f

* linear reference at 2 pC
Ibias_2 vdd ib_2 10u
Ibias_lpf_2 vdd ib_lpf_2 10u
Cpmt_2 pmt_2 0 5p
Lbond_2 pmt_2 in_2 1n
Xlna_2 in_2 vmid_2 lout_2 ib_2 vdd 0 qtc_lna
Xlpf_2 lout_2 fout_2 ib_lpf_2 vdd 0 qtc_lpf
XMdisc_gate_2 vdd lout_2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWlout_2 lout_2 0 cparasitic c=50f
XMint_gate_2 vdd fout_2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2p ad=2p ps=22u pd=22u
XWfout_2 fout_2 0 cparasitic c=50f

.control
save v(lout_50) v(lout_2) i(vout_50)
tran 0.1n 500n
meas tran lna_src_a max i(vout_50) from=100n to=200n
let lna_src_ma = lna_src_a*1000
print lna_src_ma
meas tran base_50 find v(lout_50) at=95n
meas tran base_2 find v(lout_2) at=95n
meas tran top_50 max v(lout_50) from=100n to=200n
meas tran top_2 max v(lout_2) from=100n to=200n
let excess_50 = v(lout_50) - base_50
let excess_2 = v(lout_2) - base_2
meas tran area_50 integ excess_50 from=95n to=500n
meas tran area_2 integ excess_2 from=95n to=500n
let lna_compression_pct = 100*(1 - (area_50/50)/(area_2/2))
let lna_peak_compression_pct = 100*(1 - ((top_50 - base_50)/50)/((top_2 - base_2)/2))
let lna_peak_50pc_mv = (top_50 - base_50)*1000
print lna_compression_pct lna_peak_compression_pct lna_peak_50pc_mv
.endc

.end
