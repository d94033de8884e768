* qtc_decap: damped supply decoupling under the channel
.subckt qtc_decap VDD VSS

* Eight sections of 150 pF thin-oxide gate capacitance (12.7 fF/um^2), each behind 8.3 ohm
* of rppd, 1.2 nF behind 1.0 ohm in all. The series loss damps the 1 nH bond wire, which
* rings near 350 MHz against a bare capacitor. With less loss, or less capacitance, the pin
* keeps the square wave's fundamental and its edges and swings wider than the source.
XR1 VDD c1 VSS rppd w=40u l=1u b=0
XM1 VSS c1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR2 VDD c2 VSS rppd w=40u l=1u b=0
XM2 VSS c2 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR3 VDD c3 VSS rppd w=40u l=1u b=0
XM3 VSS c3 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR4 VDD c4 VSS rppd w=40u l=1u b=0
XM4 VSS c4 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR5 VDD c5 VSS rppd w=40u l=1u b=0
XM5 VSS c5 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR6 VDD c6 VSS rppd w=40u l=1u b=0
XM6 VSS c6 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR7 VDD c7 VSS rppd w=40u l=1u b=0
XM7 VSS c7 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XR8 VDD c8 VSS rppd w=40u l=1u b=0
XM8 VSS c8 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=118 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends
