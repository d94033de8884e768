* qtc_vref: VREF and VSTART from VMID through a resistor ratio

* VMID op-amp: PMOS pair, NMOS mirror load
.subckt qtc_vref_ota INP INM OUT PBIAS VDD VSS
XMA0 atail PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA1 adiode INP atail atail sg13_lv_pmos w=16u l=1u ng=2 as=4.1p ad=4.1p ps=33u pd=33u
XMA2 OUT INM atail atail sg13_lv_pmos w=16u l=1u ng=2 as=4.1p ad=4.1p ps=33u pd=33u
XMA3 adiode adiode VSS VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMA4 OUT adiode VSS VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends

* VSTART buffer: NMOS pair, PMOS load, PMOS common-source output
.subckt qtc_vref_buf INP INM OUT NBIAS VDD VSS

* 100 uA tail, 4u fingers to match the 10 uA bias diode
XMS0 stail NBIAS VSS VSS sg13_lv_nmos w=40u l=2u ng=10 as=7.5p ad=7.5p ps=48u pd=48u
XMS1 sdiode INM stail VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS2 sgate INP stail VSS sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS3 sdiode sdiode VDD VDD sg13_lv_pmos w=48u l=1u ng=4 as=10p ad=10p ps=60u pd=60u
XMS4 sgate sdiode VDD VDD sg13_lv_pmos w=48u l=1u ng=4 as=10p ad=10p ps=60u pd=60u

* output, about 130 uA idle, wide for gm near weak inversion; L 0.3u
* because its drain conductance passes VDD ripple straight to OUT
XMS5 OUT sgate VDD VDD sg13_lv_pmos w=640u l=0.3u ng=64 as=114p ad=114p ps=700u pd=700u

* 100 uA pull-down; its gate follows OUT through CAB so a fall of Cint onto VSTART is sunk fast
XMS6 OUT ngate VSS VSS sg13_lv_nmos w=40u l=2u ng=10 as=7.5p ad=7.5p ps=48u pd=48u
* one 200 kOhm body: split in four, the inner nodes stopped the run with a timestep
* too small when the reset kicks the gate
XRB NBIAS ngate VSS rppd w=0.5u l=384u b=0
XCAB OUT ngate cap_cmim w=44.7u l=44.7u

* cascode (Ahuja) compensation through a common-gate NMOS into sgate.
* With the Miller cap on sgate, XMS5's Vsg carried the whole VDD ripple;
* here XCX holds sgate on VDD at 50 MHz instead. XMCD takes the same
* 20 uA from sdiode to keep the mirror balanced.
XRG NBIAS gbias VSS rppd w=0.5u l=96u b=0
XCG gbias VSS cap_cmim w=20u l=20u
XMCG sgate gbias xcomp VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=7.5p ad=7.5p ps=50u pd=50u
XMCS xcomp NBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCD sdiode NBIAS VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRC OUT scomp VSS rppd w=2u l=1u b=0
XCC scomp xcomp cap_cmim w=63.2u l=63.2u
XCX VDD sgate cap_cmim w=31.6u l=31.6u
.ends

.subckt qtc_vref VMID VREF VSTART IBN VDD VSS

* bias
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 pbias IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VMID across R1
XOTA VMID rsense aout pbias VDD VSS qtc_vref_ota
* dominant pole of the VMID loop
XCA aout VSS cap_cmim w=20u l=20u
* wide follower so its gate stays below the pair's tail at the slow corner
XMF mirror aout rsense VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=7.5p ad=7.5p ps=50u pd=50u

* R1: 7 units of 5 kOhm
XR1a rsense r1b VSS rppd w=1u l=18.5u b=0
XR1b r1b r1c VSS rppd w=1u l=18.5u b=0
XR1c r1c r1d VSS rppd w=1u l=18.5u b=0
XR1d r1d r1e VSS rppd w=1u l=18.5u b=0
XR1e r1e r1f VSS rppd w=1u l=18.5u b=0
XR1f r1f r1g VSS rppd w=1u l=18.5u b=0
XR1g r1g VSS VSS rppd w=1u l=18.5u b=0

* current mirror, VMID/R1 into R2 over R3
XMM1 mirror mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMM2 vtop mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gate follows VDD at the ripple frequency
XCM VDD mirror cap_cmim w=6u l=6u

* R2: 6 units, VSTART - VREF = 6/7 VMID, for W0 near 500 ns
XR2a vtop r2b VSS rppd w=1u l=18.5u b=0
XR2b r2b r2c VSS rppd w=1u l=18.5u b=0
XR2c r2c r2d VSS rppd w=1u l=18.5u b=0
XR2d r2d r2e VSS rppd w=1u l=18.5u b=0
XR2e r2e r2f VSS rppd w=1u l=18.5u b=0
XR2f r2f VREF VSS rppd w=1u l=18.5u b=0

* R3: 6 units, VREF
XR3a VREF r3b VSS rppd w=1u l=18.5u b=0
XR3b r3b r3c VSS rppd w=1u l=18.5u b=0
XR3c r3c r3d VSS rppd w=1u l=18.5u b=0
XR3d r3d r3e VSS rppd w=1u l=18.5u b=0
XR3e r3e r3f VSS rppd w=1u l=18.5u b=0
XR3f r3f VSS VSS rppd w=1u l=18.5u b=0

* filter the ladder and hold VREF against comparator kickback
XCT vtop VSS cap_cmim w=50u l=50u
XCR VREF VSS cap_cmim w=100u l=100u

* VSTART buffer in unity gain
XBUF vtop VSTART VSTART IBN VDD VSS qtc_vref_buf
* local reservoir at the output, about Cint in size, so it also takes
* most of the 50 MHz ripple current of XMS5
XCS VSTART VSS cap_cmim w=163u l=163u
.ends
