* qtc_lpf: unity-gain Sallen-Key low-pass, fc 6 MHz, Q 0.58

.subckt qtc_lpf_amp INP INM OUT IBN VDD VSS

* bias from the 10 uA at IBN
XMbias_n IBN IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_pn bias_p IBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbias_p bias_p bias_p VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail and pull-up gates held to VDD against ripple
XCbias VDD bias_p cap_cmim w=40u l=40u

* input pair, 200 uA tail, bulk on the common source
* The pair loads straight into an NMOS mirror. A folded cascode's sinks and loads gave
* two thirds of the buffer's noise, nearly all of it flicker.
XMtail tail bias_p VDD VDD sg13_lv_pmos w=80u l=1u ng=20 as=13.6p ad=13.6p ps=164u pd=164u
XMin_m mirror INM tail tail sg13_lv_pmos w=1200u l=1u ng=240 as=204p ad=204p ps=2460u pd=2460u
XMin_p drive INP tail tail sg13_lv_pmos w=1200u l=1u ng=240 as=204p ad=204p ps=2460u pd=2460u

* long mirror for little flicker; wide enough that the pair keeps 0.2 V across it at fast
XMload_m mirror mirror VSS VSS sg13_lv_nmos w=24u l=2u ng=6 as=4.08p ad=4.08p ps=49u pd=49u
XMload_p drive mirror VSS VSS sg13_lv_nmos w=24u l=2u ng=6 as=4.08p ad=4.08p ps=49u pd=49u

* output: NMOS common source under a fixed 375 uA PMOS pull-up. A PMOS
* output with its gate held to OUT by the Miller cap passes VDD ripple
* straight into the filter; here the ripple only reaches OUT through the
* pull-up's drain. The pull-up stays class A at 375 uA because it alone
* sources the current that C4 draws while node1 falls ahead of OUT, and at
* 300 uA the 50 pC peak grows by a sixth. At that current the NMOS gate
* rests near the mirror voltage, which leaves -0.5 to +0.6 mV of systematic
* offset over the corners.
XMout_n OUT drive VSS VSS sg13_lv_nmos w=35u l=0.3u ng=7 as=7p ad=7p ps=77u pd=77u
XMout_p OUT bias_p VDD VDD sg13_lv_pmos w=150u l=1u ng=30 as=25.5p ad=25.5p ps=308u pd=308u

* Miller compensation; the cascode-source variant used in qtc_lna_amp rings
* near 500 MHz here, where the output sees C4 rather than a resistor
XRzero OUT comp VSS rppd w=2u l=3u b=0
XCcomp comp drive cap_cmim w=40u l=40u

.ends qtc_lpf_amp

.subckt qtc_lpf IN OUT IBN VDD VSS

* R 500 ohm each for low noise, C4 51.1 pF (to OUT), C3 43.9 pF (to VSS);
* the buffer's own delay raises Q and lowers fc, so the caps sit below the
* ideal 61.6 and 45.6 pF
XR1 IN node1 VSS rppd w=4u l=7.423u b=0
XR2 node1 node2 VSS rppd w=4u l=7.423u b=0
XC4 node1 OUT cap_cmim w=184.6u l=184.6u
XC3 node2 VSS cap_cmim w=171u l=171u

XAmp node2 OUT OUT IBN VDD VSS qtc_lpf_amp

.ends qtc_lpf
