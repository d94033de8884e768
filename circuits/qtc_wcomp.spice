* qtc_wcomp: continuous-time comparator, BELOW high while CINT < VREF
.subckt qtc_wcomp CINT VREF BELOW IBN VDD VSS

* bias
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 pbias IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 60 uA tail
XMT tail pbias VDD VDD sg13_lv_pmos w=48u l=2u ng=6 as=9.5p ad=9.5p ps=58u pd=58u

* PMOS pair; a larger area would cut flicker but kick VREF harder
XM1 o1 CINT tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=52u pd=52u
XM2 od VREF tail tail sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=52u pd=52u

* long, low-gm mirror load to keep its noise under the pair's
XM3 od od VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 o1 od VSS VSS sg13_lv_nmos w=6u l=4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* The first stage gain (about 24) and this cap set a 6 MHz pole. It filters the
* noise and only delays the Idis ramp, which crosses at a fixed slope.
XCL o1 VSS cap_cmim w=20u l=20u

* hysteresis, a small current into the output side while BELOW is high
XMH1 hyst pbias VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 o1 o2 hyst VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gain stage, a third of a load unit on 10 uA, and output inverter
XM5 o2 o1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 o2 pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM7 BELOW o2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 BELOW o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
