* qtc_lna: inverting PMT front end, gain Rf/Rin = 2.5 from IN

.subckt qtc_lna_amp INP INM OUT IBN VDD VSS

* bias from the 10 uA at IBN
* IBN diode drawn at the sinks' length, so the sink to tail ratio holds over corners
XMbias_n IBN IBN VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=17u pd=17u
XMbias_pn bias_p IBN VSS VSS sg13_lv_nmos w=8u l=4u ng=2 as=1.36p ad=1.36p ps=17u pd=17u
XMbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMbias_cp bias_casc bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long diode holds the folding nodes about 0.27 V above VSS, which keeps the
* sinks saturated at ss and -20 C and the cascodes saturated at ff
XMbias_cn bias_casc bias_casc VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The 10 uA diode is a high impedance, and supply ripple coupled in through
* XMbias_cp moves the folding nodes. The cap holds the cascode gates to VSS.
XCcasc bias_casc VSS cap_cmim w=65u l=65u

* input pair, 840 uA tail
* tail gate held to VDD so supply ripple does not modulate the tail
XCtail_vdd VDD bias_p cap_cmim w=71u l=71u
XMtail tail bias_p VDD VDD sg13_lv_pmos w=320u l=1u ng=80 as=54p ad=54p ps=660u pd=660u
* bulk tied to the common source, because with body effect the pair runs out of headroom at ss, 1.08 V
* large gate area for flicker, weak inversion for gm (7.6 mS each)
XMin_m fold_m INM tail tail sg13_lv_pmos w=1600u l=1u ng=320 as=272p ad=272p ps=3280u pd=3280u
XMin_p fold_p INP tail tail sg13_lv_pmos w=1600u l=1u ng=320 as=272p ad=272p ps=3280u pd=3280u

* folded cascode, 560 uA sinks and 140 uA branches; 4 um sinks for low flicker
* The branch current sets how fast the drive node slews, so it stays at 140 uA.
* With 70 uA branches the LNA sourced only 0.94 to 1.15 mA at 50 pC at slow.
XMsink_m fold_m IBN VSS VSS sg13_lv_nmos w=440u l=4u ng=88 as=74.8p ad=74.8p ps=902u pd=902u
XMsink_p fold_p IBN VSS VSS sg13_lv_nmos w=440u l=4u ng=88 as=74.8p ad=74.8p ps=902u pd=902u
XMcasc_m mirror bias_casc fold_m VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=41u pd=41u
XMcasc_p drive bias_casc fold_p VSS sg13_lv_nmos w=20u l=0.3u ng=4 as=3.4p ad=3.4p ps=41u pd=41u
XMload_m mirror mirror VDD VDD sg13_lv_pmos w=90u l=1u ng=18 as=15.3p ad=15.3p ps=189u pd=189u
XMload_p drive mirror VDD VDD sg13_lv_pmos w=90u l=1u ng=18 as=15.3p ad=15.3p ps=189u pd=189u

* output, PMOS source driven directly
* Its idle current is a fixed multiple of the branch current (through
* XMpull_src), and it is sized so its gate then sits at the mirror diode's
* voltage. Both sides of the folded cascode are then balanced at rest, which
* removes the systematic offset at every corner.
XMout_p OUT drive VDD VDD sg13_lv_pmos w=99u l=0.5u ng=20 as=19.8p ad=19.8p ps=216u pd=216u

* class-AB sink: NMOS output carries 10 x (pull source - replica of the PMOS output / 10),
* so it idles at 265 uA, turns off while sourcing and sinks up to 530 uA
XMrep_p replica drive VDD VDD sg13_lv_pmos w=9.9u l=0.5u ng=2 as=1.98p ad=1.98p ps=21.8u pd=21.8u
XMrep_n replica replica VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=1.2p ad=1.2p ps=13.2u pd=13.2u
XMsub pull replica VSS VSS sg13_lv_nmos w=6u l=1u ng=2 as=1.2p ad=1.2p ps=13.2u pd=13.2u
* pull source mirrors the branch current from the load diode
XMpull_src pull mirror VDD VDD sg13_lv_pmos w=33u l=1u ng=8 as=5.6p ad=5.6p ps=72u pd=72u
XMpull_d pull pull VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pull node held to VSS against ripple from XMpull_src
XCpull pull VSS cap_cmim w=30u l=30u
XMout_n OUT pull VSS VSS sg13_lv_nmos w=30u l=0.3u ng=6 as=6p ad=6p ps=66u pd=66u

* compensation into the cascode source keeps the drive node off OUT at high
* frequency, so the output PMOS follows VDD and the supply rejection holds.
* Loads stay at L = 1u because longer ones put the mirror pole near 17 MHz.
XCcomp OUT fold_p cap_cmim w=90u l=90u

.ends qtc_lna_amp

.subckt qtc_lna IN VMID OUT IBN VDD VSS

* 100 || 100 = 50 ohm at IN
XRterm IN VMID VSS rppd w=10u l=3.577u b=0
XRin IN INM VSS rppd w=8u l=2.808u b=0
XRf INM OUT VSS rppd w=8u l=7.423u b=0

* high-frequency termination
* As the loop gain falls, IN would rise toward Rterm's 100 ohm. Above about
* 13 MHz this branch takes over part of the termination, which keeps IN within
* 40 to 65 ohm up to 100 MHz. It also lowers the feedback factor near crossover
* and slows the edge that reaches the amplifier, which the output needs at
* 50 pC. Its noise lies above the filter's 6 MHz.
XRhf IN hf VSS rppd w=10u l=5.5u b=0
XChf hf VMID cap_cmim w=232u l=232u

XAmp VMID INM OUT IBN VDD VSS qtc_lna_amp

.ends qtc_lna
