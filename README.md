# ibaqt

ibaqt is a one-channel, self-triggered charge-to-time converter for photomultiplier readout, built as
a hard macro in IHP SG13G2 on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A negative
anode pulse on IN becomes one pulse on OUT. Its rising edge marks the hit, and its width grows by
about 4 ns for each pC, from 0.5 to 50 pC, with a cycle under 1 us. A charge-injection test mode lets
a production tester read the pedestal and the gain.

```
 IN ──┬── Rterm ── VMID                       VTH
      │                                         │
      ├─[CAL T-switch]── Ccal ── CAL            ▼
      │                                   ┌───────────┐  DISC   ┌────────────┐
      └─ Rin ─[LNA, gain -2.5]─┬─────────►│ preamp +  ├────────►│  qtc_seq   │──► OUT
                 Rf           │          │ comparator│         │ (100 MHz)  │◄── CLK RST_N
                              │          └───────────┘         │            │◄── TEST STROBE
                              ▼                                 └──┬─────┬───┘
                   [Sallen-Key LPF, fc 6 MHz, Q 0.58]      RELEASE │     │ ARM
                              │                                    ▼     ▼
                              ▼                         reset switch   [width comparator]
                   [V/I, ref VMID] ──► Cint ◄── Idis        │ to VSTART      ▲ Cint vs VREF
                              └─────────┴────────────────────┴───────────────┘
       [qtc_bias: mirrors IREF]      [qtc_vref: VREF, buffered VSTART]
```

## Results

Every figure below is from the schematic (transistors, kit resistors and capacitors, estimated
wire loads, the sequencer in Icarus), from the sign-off run `signoff run signoff/ibaqt.toml` of
2026-12-20, except the two pileup rows, which are from `signoff sim signoff/ibaqt.toml pileup`
at each corner after the VSTART buffer's bias resistor was mended (the sign-off run stopped
there with a timestep too small). Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C
with worst-case resistors and capacitors; fast is ff, 1.32 V, 85 C with best-case ones. Rows that
are not met stand in signoff/pending with their reasons. Nothing has been drawn or extracted yet.

| Row | Limit | Typical | Slow | Fast | Met |
|---|---|---|---|---|---|
| 10 pC read back through the 2 and 50 pC line | 0.3 pC | 0.080 | 0.302 | 0.042 | typical only |
| OUT rise after the 2 pC pulse starts | 15 ns | 9.4 | 9.6 | 9.7 | yes |
| INL, 0.5 to 50 pC, share of full scale | 1.5 % (0.75 stretch) | 0.53 | 0.53 | 1.07 | yes (stretch no) |
| 2 pC hit 1.0 us after 50 pC | 0.1 pC | 0.0001 | 20 short (run void) | 0.048 | no |
| 2 pC hit 10 ns after the channel is ready | 0.1 pC (own row) | 0.21 | over 785 ns wide | 0.53 | no |
| 50 pC hit 430 ns into a 2 pC conversion | 0.1 pC (own row) | 0.006 | 0.005 | 0.025 | yes |
| input-referred charge noise, .noise estimate | 0.05 pC | 0.137 | 0.121 | | no |
| trigger offset sigma at IN, 50 samples | 0.5 mV | 0.46 | | | yes |
| 2 pC shift under 20 mVpp 50 MHz VDD ripple | 0.1 pC | 0.41 | 2.01 | 0.36 | no |
| false triggers under the same ripple | 0 | 0 | 0 | 0 | yes |
| 2 pC shift from a 1 V CAL step, test mode off | 0.05 pC | 0.009 | 0.016 | 0.039 | yes |
| power, hits at 1 MHz | 4 mW | 3.44 | | | yes |
| CAL ladder 1 to 8 pC, deviation from a line | 0.5 % (stretch) | 0.18 | | | yes |
| least phase margin of every loop | 45 deg | 59.4 | 62.5 | 48.9 | yes |
| first 2 pC hit after a supply ramp | 0.1 pC | 0.38 | 2.16 | 0.35 | no |

The model's agreement, the sequencer's self-checking bench and reset test, and its OpenROAD
flow are not built yet.

## How it works

The anode is terminated in 50 ohm to VMID (0.35 V) and DC-coupled, so the baseline does not move
with the hit rate. The LNA is an inverting amplifier with gain 2.5 from IN, and its output feeds the
discriminator and a unity-gain Sallen-Key low-pass (fc about 6 MHz, Q 0.58). The filter delays the
charge, so the discriminator has released the integrator before the charge arrives.

The width is made by a hit-started discharge. Cint (40 pF) is held at VSTART while the channel is
idle. The discriminator edge sets the HIT flop in the sequencer, which raises OUT and releases Cint
at once, with no clock in that path. From then on the V/I converter (1 mS, referred to VMID) and the
discharge current Idis (31 uA, never switched) meet on Cint. After the 400 ns gate the sequencer
raises ARM, which steers the V/I output away from Cint and arms the width comparator. OUT falls when
Cint crosses VREF. The width is then C(VSTART - VREF)/Idis plus the signal charge over Idis, so the
clock edge that ends the gate moves nothing. VSTART - VREF is VMID scaled by a resistor ratio, never
VDD. When OUT has fallen the sequencer closes the reset switch for 100 ns and the channel is ready
again.

| Event | Time after DISC |
|---|---|
| OUT rises, Cint released | at once (asynchronous) |
| ARM, end of the gate | 400 to 410 ns |
| OUT falls at 0 pC (W0) | about 490 ns (450 to 540 over the corners) |
| OUT falls at 50 pC | about 700 ns (640 to 770) |
| window bound, OUT forced low | 840 to 850 ns |
| reset of Cint | 100 ns, from 20 to 30 ns after OUT falls |

Test mode (TEST high) closes the CAL switch, so a falling step on CAL draws 8 pF times the
step out of IN, 1 pC for each 125 mV. Closing the switch itself draws about 2.8 pC, so the
sequencer takes no hit for 500 ns after TEST changes. A STROBE edge in test mode starts a
conversion with no charge, which gives the pedestal.

A hit that arrives while the channel is busy is lost, and without a clock a hit leaves OUT high.
A supply ramp can start a conversion, which runs to the window bound.

## Changes from the plan

| Plan | Now | Reason |
|---|---|---|
| LNA 0.75 mA | 1.48 mA, input pair 2 x 1600u/1u | noise and flicker at IN (design notes: LNA noise) |
| filter R 1 kOhm, C3 22.8 pF, C4 30.8 pF | R 500 ohm, C3 45 pF, C4 49 pF | resistor noise; the buffer's delay raises Q |
| filter buffer with a class-AB PMOS output | NMOS output under a 375 uA pull-up | supply rejection at 50 MHz |
| VSTART - VREF = VMID R2/R1, about 0.45 V | 6/7 of VMID, 0.30 V | W0 ran into the window bound at slow |
| reset switch about 1 kOhm | 160u/0.13u PMOS, about 130 ohm | reset in 100 ns (second review, row 11) |
| one busy cycle after TEST changes | 500 ns | the CAL switch's own charge fired a conversion |
| no decoupling | about 200 pF of MOS capacitance | bond-wire ringing on every clock edge |
| integrator 0.25 mA, vref 0.15 mA | 0.12 mA, 0.30 mA | the VSTART buffer needs the current for its reset |

## Ports

| Port | Direction | Level | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | corner VDD through 1 ohm and 1 nH |
| IN | analog in | VMID, pulses down to -167 mV | PMT current source with 5 pF, 1 nH bond wire |
| VMID | bias in | 0.35 V | 10 ohm and 1 uF at the pin |
| VTH | analog in | VMID + 1.5 mV (0.6 mV at IN) | 1 kOhm and 10 nF |
| CAL | analog in | 125 mV per pC, test mode only | 50 ohm, 15 ns edges (1 ns in the isolation bench) |
| IREF | current in | 10 uA into the pin | current source with 1 MOhm |
| CLK | digital in | 100 MHz | 50 ohm, 0.5 ns edges |
| RST_N, TEST, STROBE | digital in | CMOS | 50 ohm, 1 ns edges |
| OUT | digital out | CMOS | 50 fF and a kit buffer |

## Running it

Two commands do all of the set-up:

    make func        # the main job: the func bench at typical, with widths and read-back charges
    make test        # unit tests, the sequencer's directed test, and the whole sign-off run

The project needs the `signoff` command, which judges every bench against the specification's
limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, signoff/pending, which `make test` prints at its end. It also needs
ngspice 45 with its XSPICE code models, Icarus Verilog, and the IHP SG13G2 kit under PDK_ROOT.

Other targets: `make sim BENCH=psrr CORNER=slow` runs one bench at one corner, `make blocks` runs the
block benches, and `make lna-drive` runs the LNA alone at 50 pC at the slow corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; qtc_channel.spice joins them |
| logic/ | the sequencer in SystemVerilog, its directed test and make rules |
| benches/ | the channel benches (ngspice decks), benches/blocks/ the block benches |
| measure/ | the readout of OUT pulses and of the noise record, run after each bench |
| signoff/ | the sign-off configuration, the copied limits, and the pending list |
| doc/ | design notes and the design review |
| tests/ | unit tests of the readout |
