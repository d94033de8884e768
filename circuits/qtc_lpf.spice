* qtc_lpf: unity-gain Sallen-Key low-pass, fc 6 MHz, Q 0.58

.subckt qtc_lpf_amp INP INM OUT IBN VDD VSS

* bias from the 10 uA at IBN
XMbias_n IBN IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_pn bias_p IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbias_cp bias_casc bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbias_cn bias_casc bias_casc VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 100 uA tail, bulk on the common source; the large gate
* area keeps its flicker below the resistors' noise at 1 MHz
XMtail tail bias_p VDD VDD sg13_lv_pmos w=40u l=1u ng=10 as=8p ad=8p ps=88u pd=88u
XMin_m fold_m INM tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=68p ad=68p ps=820u pd=820u
XMin_p fold_p INP tail tail sg13_lv_pmos w=400u l=0.5u ng=40 as=68p ad=68p ps=820u pd=820u

* folded cascode, 70 uA sinks and 20 uA branches
XMsink_m fold_m IBN VSS VSS sg13_lv_nmos w=14u l=1u ng=4 as=2.8p ad=2.8p ps=31u pd=31u
XMsink_p fold_p IBN VSS VSS sg13_lv_nmos w=14u l=1u ng=4 as=2.8p ad=2.8p ps=31u pd=31u
XMcasc_m mirror bias_casc fold_m VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcasc_p drive bias_casc fold_p VSS sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_m mirror mirror VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_p drive mirror VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output: NMOS common source under a fixed 375 uA PMOS pull-up. A PMOS
* output with its gate held to OUT by the Miller cap passes VDD ripple
* straight into the filter; here the ripple only reaches OUT through the
* pull-up's drain. The NMOS idles at the pull-up current, and its gm holds
* OUT against the signal that C4 feeds through from the input, so at 300 uA
* the 50 pC peak already grows by a fifth.
XMout_n OUT drive VSS VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=4p ad=4p ps=44u pd=44u
XMout_p OUT bias_p VDD VDD sg13_lv_pmos w=150u l=1u ng=15 as=30p ad=30p ps=330u pd=330u

* Miller compensation; the cascode-source variant used in qtc_lna_amp rings
* near 500 MHz here, where the output sees C4 rather than a resistor
XRzero OUT comp VSS rppd w=2u l=3u b=0
XCcomp comp drive cap_cmim w=32u l=32u

.ends qtc_lpf_amp

.subckt qtc_lpf IN OUT IBN VDD VSS

* R 500 ohm each for low noise, C4 49.4 pF (to OUT), C3 45.4 pF (to VSS);
* the buffer's own delay raises Q and lowers fc, so the caps sit below the
* ideal 61.6 and 45.6 pF
XR1 IN node1 VSS rppd w=4u l=7.423u b=0
XR2 node1 node2 VSS rppd w=4u l=7.423u b=0
XC4 node1 OUT cap_cmim w=181.4u l=181.4u
XC3 node2 VSS cap_cmim w=174u l=174u

XAmp node2 OUT OUT IBN VDD VSS qtc_lpf_amp

.ends qtc_lpf
