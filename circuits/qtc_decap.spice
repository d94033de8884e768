* qtc_decap: supply decoupling under the channel
* About 200 pF of thin-oxide gate capacitance (12.7 fF/um^2). It damps the 1 nH bond wire,
* whose ringing with the bare channel reached 4 mVpp on every clock edge.
.subckt qtc_decap VDD VSS
XM1 VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM3 VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM4 VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends
