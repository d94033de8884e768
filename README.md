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

RESULTS_TABLE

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
| OUT falls at 0 pC (W0) | about 540 ns |
| OUT falls at 50 pC | about 740 ns |
| window bound, OUT forced low | 840 to 850 ns |
| reset of Cint | 100 ns, from 20 to 30 ns after OUT falls |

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
