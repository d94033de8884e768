* qtc_disc: PMOS preamp with rppd loads, comparator and common-source stages, CMOS output
.subckt qtc_disc INP INM DISC IBN VDD VSS

* Bias from the 10 uA at IBN
XMbias IBN IBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.7u pd=8.68u
XMsink1 pbias IBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.7u pd=8.68u
XMsink2 pbias IBN VSS VSS sg13_lv_nmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.7u pd=8.68u
XMpdiode pbias pbias VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=14.0u pd=9.36u
XMtail1 tail pbias VDD VDD sg13_lv_pmos w=100u l=0.5u ng=10 as=20.4p ad=17.0p ps=67.6u pd=56.8u

* Preamp
* The pair sits in its own well tied to the tail, which buys the headroom it needs at 1.08 V and -20 C.
XMinp d1 INP tail tail sg13_lv_pmos w=96u l=0.5u ng=8 as=18.4p ad=16.3p ps=57.7u pd=48.4u
XMinm d2 INM tail tail sg13_lv_pmos w=96u l=0.5u ng=8 as=18.4p ad=16.3p ps=57.7u pd=48.4u
XRload1 d1 VSS VSS rppd w=1u l=35u b=0
XRload2 d2 VSS VSS rppd w=1u l=35u b=0

* Comparator stage
XMcmpa cmp d1 tail2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.4u pd=17.4u
XMcmpb mirror d2 tail2 VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.4u pd=17.4u
XMtail2 tail2 IBN VSS VSS sg13_lv_nmos w=48u l=1u ng=6 as=10.9p ad=9.5p ps=52.1u pd=43.4u
XMloadb mirror mirror VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.4u pd=17.4u
XMloada cmp mirror VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.4u pd=17.4u

* Common-source stage
* Its PMOS copies the load at the same current, so it trips where the comparator stage balances.
XMcsp csout cmp VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.4u pd=17.4u
XMcsn csout IBN VSS VSS sg13_lv_nmos w=24u l=1u ng=3 as=5.44p ad=4.08p ps=26.0u pd=17.4u

* Output inverter
XMinvp DISC csout VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMinvn DISC csout VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Wire loads
XWd1 d1 VSS cparasitic c=10f
XWd2 d2 VSS cparasitic c=10f
XWcmp cmp VSS cparasitic c=5f
XWdisc DISC VSS cparasitic c=10f
.ends
