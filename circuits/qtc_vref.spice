* qtc_vref: VREF and VSTART from VMID through a resistor ratio

* VMID op-amp: PMOS pair, NMOS mirror load
.subckt qtc_vref_ota INP INM OUT PBIAS VDD VSS
XMA0 atail PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA1 adiode INP atail atail sg13_lv_pmos w=16u l=1u ng=2 as=4.1p ad=4.1p ps=33u pd=33u
XMA2 OUT INM atail atail sg13_lv_pmos w=16u l=1u ng=2 as=4.1p ad=4.1p ps=33u pd=33u
XMA3 adiode adiode VSS VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMA4 OUT adiode VSS VSS sg13_lv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends

.subckt qtc_vref VMID VREF VSTART IBN PWRUP VDD VSS

* bias
XMB0 IBN IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 pbias IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VMID through 20 us
* A hit far past full scale takes most of its charge from the VMID pin, which returns it with
* its own 10 us. W0 follows the level that R1 carries, so the ladder takes VMID filtered.
XRV VMID vmf VSS rppd w=0.5u l=3850u b=0
XCV vmf VSS cap_cmim w=80u l=80u

* bypassed while the integrator's PWRUP is high
* small, since its charge at turn-off stays on XCV
XMSV VMID PWRUP vmf VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* filtered VMID across R1
XOTA vmf rsense aout pbias VDD VSS qtc_vref_ota
* dominant pole of the VMID loop
XCA aout VSS cap_cmim w=20u l=20u
* wide follower so its gate stays below the pair's tail at the slow corner
XMF mirror aout rsense VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=7.5p ad=6.8p ps=50u pd=43.4u

* R1: 7 units of 5 kOhm
XR1a rsense r1b VSS rppd w=1u l=18.5u b=0
XR1b r1b r1c VSS rppd w=1u l=18.5u b=0
XR1c r1c r1d VSS rppd w=1u l=18.5u b=0
XR1d r1d r1e VSS rppd w=1u l=18.5u b=0
XR1e r1e r1f VSS rppd w=1u l=18.5u b=0
XR1f r1f r1g VSS rppd w=1u l=18.5u b=0
XR1g r1g VSS VSS rppd w=1u l=18.5u b=0

* current mirror, VMID/R1 into R2 over R3, 1:8
* The ladder runs on 8 times the VMID/R1 current through units of 8 in parallel, so VSTART
* sees 7.5 kOhm instead of 60 kOhm. The reset amplifier's pair kicks VSTART by a millivolt
* when it steers; at 60 kOhm that kick outlived the reset and Cint followed it.
* Both sides are cascoded from a bias referred to VDD, so both drains sit the same fixed
* step below VDD. Bare, the copy moved VSTART by 0.3 mV per mV of supply.
XMM1 mdio mirror VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=3.4p ad=2.72p ps=22.1u pd=16.64u
XMMD mirror mbc mdio VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.04p ad=1.36p ps=12.68u pd=8.68u
XMM2 mcas mirror VDD VDD sg13_lv_pmos w=128u l=2u ng=32 as=27.2p ad=21.8p ps=177u pd=133u
XMMC VSTART mbc mcas VDD sg13_lv_pmos w=64u l=1u ng=16 as=16.3p ad=10.9p ps=101u pd=69u
* gate follows VDD at the ripple frequency
XCM VDD mirror cap_cmim w=6u l=6u

* cascode bias
XMB3 mbc IBN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 mbc mbc VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCMB VDD mbc cap_cmim w=10u l=10u

* R2: 6 2/3 units of 8 in parallel, VSTART - VREF = 8 x VMID x (R2/8)/R1 = 0.952 VMID
* Every part of the ladder is the same unit, so the ratio holds over corners; the last third
* of a unit is a unit of 12 or 24 in parallel.
* With the V/I's zero-input current no longer on Cint before ARM, 6 units left W0 at 444 ns
* at typical, so that a small hit crossed VREF inside the comparator's delay of ARM. At 7
* units a 50 pC hit at slow ended 2 ns inside the 850 ns window bound. 6 2/3 units leave
* about 30 ns at each end: W0 at fast, the 50 pC width at slow. The third taken from R2 is
* added to R3, so VSTART stays near 0.6 V, where the reset amplifier's pair has headroom.
XR2a VSTART r2b VSS rppd w=1u l=18.5u b=0 m=8
XR2b r2b r2c VSS rppd w=1u l=18.5u b=0 m=8
XR2c r2c r2d VSS rppd w=1u l=18.5u b=0 m=8
XR2d r2d r2e VSS rppd w=1u l=18.5u b=0 m=8
XR2e r2e r2f VSS rppd w=1u l=18.5u b=0 m=8
XR2f r2f r2g VSS rppd w=1u l=18.5u b=0 m=8
XR2g r2g VREF VSS rppd w=1u l=18.5u b=0 m=12

* R3: 5 1/3 units of 8 in parallel, VREF
XR3a VREF r3b VSS rppd w=1u l=18.5u b=0 m=8
XR3b r3b r3c VSS rppd w=1u l=18.5u b=0 m=8
XR3c r3c r3d VSS rppd w=1u l=18.5u b=0 m=8
XR3d r3d r3e VSS rppd w=1u l=18.5u b=0 m=8
XR3e r3e r3f VSS rppd w=1u l=18.5u b=0 m=8
XR3f r3f VSS VSS rppd w=1u l=18.5u b=0 m=24

* filter the ladder and hold VREF against comparator kickback
* XCT, 29 pF: the pair's kick is a quarter of what it was at 7.4 pF and decays with 0.22 us
* on 7.5 kOhm; 0.04 mV of it is left at the end of a reset at slow. At 7.4 pF Cint ended
* 0.14 mV high, at 60 kOhm and 7.4 pF 0.33 mV low.
XCT VSTART VSS cap_cmim w=140u l=140u
XCR VREF VSS cap_cmim w=100u l=100u
.ends
