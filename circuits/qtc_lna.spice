* qtc_lna: inverting PMT front end, gain Rf/Rin = 2.5 from IN

.subckt qtc_lna_amp INP INM OUT IBN VDD VSS

* bias from the 10 uA at IBN
XMbias_n IBN IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_pn bias_p IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbias_cp bias_casc bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long diode puts the cascode gates about 0.2 V above the folding nodes
XMbias_cn bias_casc bias_casc VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 200 uA tail
XMtail tail bias_p VDD VDD sg13_lv_pmos w=80u l=1u ng=20 as=16p ad=16p ps=176u pd=176u
* bulk tied to the common source, because with body effect the pair runs out of headroom at ss, 1.08 V
XMin_m fold_m INM tail tail sg13_lv_pmos w=200u l=0.5u ng=40 as=34p ad=34p ps=410u pd=410u
XMin_p fold_p INP tail tail sg13_lv_pmos w=200u l=0.5u ng=40 as=34p ad=34p ps=410u pd=410u

* folded cascode, 140 uA sinks and 40 uA branches
XMsink_m fold_m IBN VSS VSS sg13_lv_nmos w=42u l=1.5u ng=7 as=8.4p ad=8.4p ps=91.6u pd=91.6u
XMsink_p fold_p IBN VSS VSS sg13_lv_nmos w=42u l=1.5u ng=7 as=8.4p ad=8.4p ps=91.6u pd=91.6u
XMcasc_m mirror bias_casc fold_m VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=1.6p ad=1.6p ps=17.6u pd=17.6u
XMcasc_p drive bias_casc fold_p VSS sg13_lv_nmos w=8u l=0.3u ng=2 as=1.6p ad=1.6p ps=17.6u pd=17.6u
XMload_m mirror mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=17.6u pd=17.6u
XMload_p drive mirror VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=17.6u pd=17.6u

* output, PMOS source driven directly
XMout_p OUT drive VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12p ad=12p ps=132u pd=132u

* class-AB sink: NMOS output carries 10 x (50 uA - replica of the PMOS output / 10),
* so it idles at 250 uA, turns off while sourcing and sinks up to 500 uA
XMrep_p replica drive VDD VDD sg13_lv_pmos w=6u l=0.5u ng=2 as=1.2p ad=1.2p ps=13.2u pd=13.2u
XMrep_n replica replica VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=1.2p ad=1.2p ps=13.2u pd=13.2u
XMsub pull replica VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=1.2p ad=1.2p ps=13.2u pd=13.2u
XMpull_src pull bias_p VDD VDD sg13_lv_pmos w=20u l=1u ng=5 as=4p ad=4p ps=44u pd=44u
XMpull_d pull pull VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMout_n OUT pull VSS VSS sg13_lv_nmos w=30u l=0.3u ng=6 as=6p ad=6p ps=66u pd=66u

* compensation into the cascode source keeps the drive node off OUT at high
* frequency, so the output PMOS follows VDD and the supply rejection holds
XCcomp OUT fold_p cap_cmim w=32u l=32u

.ends qtc_lna_amp

.subckt qtc_lna IN VMID OUT IBN VDD VSS

* 66.7 || 200 = 50 ohm at IN
XRterm IN VMID VSS rppd w=10u l=2.296u b=0
XRin IN INM VSS rppd w=4u l=2.808u b=0
XRf INM OUT VSS rppd w=4u l=7.423u b=0

XAmp VMID INM OUT IBN VDD VSS qtc_lna_amp

.ends qtc_lna
