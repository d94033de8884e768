* qtc_wcomp: continuous-time comparator, BELOW high while CINT < VREF
.subckt qtc_wcomp CINT VREF BELOW IBN VDD VSS

* bias
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 pbias IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS pair, VREF on the diode side to keep its kickback low
XMT tail pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM1 o1 CINT tail tail sg13_lv_pmos w=20u l=0.5u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XM2 od VREF tail tail sg13_lv_pmos w=20u l=0.5u ng=2 as=5.1p ad=5.1p ps=41u pd=41u
XM3 od od VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 o1 od VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hysteresis, a small current into the output side while BELOW is high
XMH1 hyst pbias VDD VDD sg13_lv_pmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 o1 o2 hyst VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gain stage and output inverter
XM5 o2 o1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 o2 pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM7 BELOW o2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 BELOW o2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
