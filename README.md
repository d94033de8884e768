# ibaqt

ibaqt is a one-channel, self-triggered charge-to-time converter for photomultiplier readout, built as
a hard macro in IHP SG13G2 on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A negative
anode pulse on IN becomes one pulse on OUT. Its rising edge marks the hit, and its width grows by
about 4.5 ns for each pC, from 0.5 to 50 pC, with a cycle under 1 us. A charge-injection test mode
lets a production tester read the pedestal and the gain.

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
                              ▼                          reset amplifier  [width comparator]
              ARM ─►[V/I input gate]─►[V/I] ──► Cint ◄── Idis │ to VSTART   ▲ Cint vs VREF
                              └─────────┴────────────────────┴──────────────┘
       [qtc_bias: mirrors IREF]      [qtc_vref: VREF, VSTART]
```

## Results

Every channel figure below is from the schematic with the integrator extracted from its drawn
layout (transistors, kit resistors and capacitors, estimated wire loads between blocks, the
sequencer in Icarus). All of them come from one sign-off run of 2026-12-23 in a fresh clone with
an empty HOME (`.ci/run`, which runs `make test`, on f836d5f). The integrator's own row is from
the same run's `signoff run signoff/qtc_integrator.toml`, on the extracted layout driven by the
kit-built LNA and filter. The model rows compare the real-number model, with its parameters from
block benches at the same corner, with a transistor channel run; the logic rows are Icarus runs
of the sequencer on the model, and the flow rows the routed sequencer. Typical is tt, 1.2 V,
27 C; slow is ss, 1.08 V, -20 C with worst-case resistors and capacitors; fast is ff, 1.32 V,
85 C with best-case ones. Rows that are not met stand in signoff/pending with their reasons. The
bench that prints each figure is named before its dot. doc/datasheet.rst gives the same figures
as min, typical and max with the view of each.

| Row | Limit | Typical | Slow | Fast | Met |
|---|---|---|---|---|---|
| 10 pC read back through the 2 and 50 pC line (func.q10_err_pc) | 0.3 pC | 0.139 | 0.259 | 0.006 | yes |
| OUT rise after the 2 pC pulse starts (func.lead_ns) | 15 ns | 9.67 | 9.87 | 9.83 | yes |
| INL from the least-squares line, 0.5 to 50 pC, share of full scale (inl.inl_pct) | 1.5 % (0.75 stretch) | 0.613 | 0.921 | 0.487 | yes (stretch no) |
| 2 pC hit 1.0 us after 50 pC (pileup.dq_pc) | 0.1 pC | 0.012 | 0.010 | 0.006 | yes |
| 2 pC hit 10 ns after the channel is ready (own row, pileup.ready_dq_pc) | 0.1 pC | 0.023 | 0.023 | 0.014 | yes |
| 50 pC hit 430 ns into a 2 pC conversion (own row, pileup.late_dq_pc) | 0.1 pC | 0.020 | 0.020 | 0.027 | yes |
| 2 pC hits at four clock phases, spread (own row, func.spread_pc) | 0.05 pC | 0.020 | 0.038 | 0.032 | yes |
| TEST rising 0.3 us into a 2 pC conversion (own row, calisol.testedge_dq_pc) | 0.05 pC | 0.018 | 0.018 | 0.019 | yes |
| 2 pC hit 1.0 us after a 500 pC hit (own row, pileup.overload_dq_pc) | 0.1 pC | 0.050 | 0.051 | 0.041 | yes |
| input-referred charge noise, .noise estimate (noise.q_rms_pc) | 0.05 pC | 0.091 | 0.077 |  | no |
| trigger offset sigma at IN, 50 samples (offset.trip_mv) | 0.5 mV | 0.332 |  |  | yes |
| 2 pC shift under 20 mVpp 50 MHz VDD ripple (psrr.dq_pc) | 0.1 pC | 0.056 | 0.090 | 0.051 | yes |
| false triggers under the same ripple (psrr.false_hits) | 0 | 0 | 0 | 0 | yes |
| 2 pC shift from a 1 V CAL step, test mode off (calisol.dq_pc) | 0.05 pC | 0.014 | 0.016 | 0.013 | yes |
| CAL T-switch off-state coupling, net (own row, cal_block.off_ff) | 10 fF | 0.079 | 0.087 | 0.071 | yes |
| power, hits at 1 MHz (power.total_mw) | 4 mW | 3.66 |  |  | yes |
| least phase margin of every loop (stability.pm_min_deg) | 45 deg | -11.55 | 0.04 | -16.92 | no |
| first 2 pC hit after the power-up time (startup.first_hit_err_pc) | 0.1 pC | 0.009 | 0.014 | 0.008 | yes |
| 2 pC hit at the power-up time after a 1 us ramp, against the settled channel (own row, startup.ramp_err_pc) | 0.1 pC | 0.021 | 0.002 | 0.042 | yes |
| the same after a 20 us ramp (own row, startup.slow_ramp_err_pc) | 0.1 pC | 0.008 | 0.001 | 0.013 | yes |
| the same after VDD at 0 V for 2 us (own row, startup.dropout_err_pc) | 0.1 pC | 0.010 | 0.001 | 0.019 | yes |
| CAL ladder non-linearity (ladder.nonlin_pct, stretch) | 0.5 % | 0.135 |  |  | yes |
| the integrator alone, INL from the least-squares line (integrator.inl_pct, extracted) | 1.5 % | 0.585 | 0.827 | 0.503 | yes |
| model against transistors, widths at 2 and 50 pC (model.width_err_pct) | 2 % | 0.140 | 0.769 | 0.607 | yes |
| 50 pC width of the model bench's transistor channel (own row, model.tran_w50_ns) | 840 ns | 729.7 | 810.2 | 717.5 | yes |
| failed checks of the logic bench on the model (logic.failures) | 0 | 0 |  |  | yes |
| outputs unknown after reset in Icarus (logic.reset_unknown) | 0 | 0 |  |  | yes |
| routing markers of the sequencer (flow.route_violations) | 0 | 0 |  |  | yes |
| worst setup slack at slow and fast, 5 % derate (flow.setup_slack_ns) | 0 ns | 1.00 |  |  | yes |
| worst hold slack at slow and fast, 5 % derate (flow.hold_slack_ns) | 0 ns | 0.119 |  |  | yes |

The integrator bench also prints XMF1's drain-source voltage less its saturation voltage at the
50 pC peak: 179 mV at typical, 5.5 mV at slow and 381 mV at fast. Every loop keeps 51 deg or more
except the reset amplifier while its slew boost conducts, with 100 to 250 uA drawn from Cint,
where a transient oscillates at 26 MHz (design notes, loop stability). The model runs the 2 and
50 pC record 1,158 to 2,006 times faster than the transistor channel on the same record (model.speedup,
the model's CPU time the least of three runs against the transistor run's, 53 to 58 CPU seconds
for 2.45 us, eight benches running at once), and its longest record, 4,000 Poisson hits, took
66 CPU seconds (make model-rate on 156fb15). The logic bench
makes 997 checks on the model (design notes, sequencer). The flow's slack is at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The crossings of the ranges and the
mismatch samples are recorded in the design notes, and the blocks' misses at the crossings stand
in signoff/pending.

`make overload-recovery` (outside CI) reads 2 pC hits 1, 4 and 8 us after a hit of ten times
full scale at the three corners. The first, 1.0 us after it, already reads within 0.1 pC
(0.034, 0.067 and 0.005 pC at typical, slow and fast, so recovery_us = 1; schematic with the
extracted integrator, 2026-12-21, on 05bcbb8, before XCF1 went from 11 to 14 um).

Under mismatch (`make mismatch`: func and inl on 20 fixed-seed samples at typical, schematic
with the extracted integrator, 2026-12-21), 18 samples convert with W0 from 469 to 538 ns, the
50 pC width from 685 to 773 ns and INL from 0.74 to 0.93 %. On the other two the
discriminator's offset puts its trip point past VTH's 1.5 mV, so DISC stays high at rest: VTH
is to be trimmed on each channel, 1.5 mV above its trip point, and one-off trimmed copies of
those two runs convert. At fast, one of five samples (func, seed 2) has W0 near 432 ns, under
the 444 ns budget of ARM plus the width comparator; a 0.5 pC hit there has Cint cross VREF
about 1 ns after ARM. At ff, 1.32 V and -20 C, conversions fail under mismatch: a sample's W0
falls under ARM, so its 0.5 pC hit runs to the window bound, and another sample's 50 pC hit runs
to the bound. These stand in signoff/pending.

The integrator's layout (doc/qtc_integrator_layout.png, from `make layout-png`) measures
217,546 um2 (`signoff run signoff/qtc_integrator.toml` in the fresh-clone run on f836d5f), with Cint's nine MIM units over the
transistor rows and the bias filter's 40 pF in nine more above them.

## How it works

The anode is terminated in 50 ohm to VMID (0.35 V) and DC-coupled, so the baseline does not move
with the hit rate. The LNA is an inverting amplifier with gain 2.5 from IN, and its output feeds the
discriminator and a unity-gain Sallen-Key low-pass (fc about 6 MHz, Q 0.58). The filter delays the
charge, so the discriminator has released the integrator before the charge arrives.

The width is made by a hit-started discharge. Cint (40 pF) is held at VSTART by the reset amplifier
while the channel is idle. The discriminator edge sets the HIT flop in the sequencer, which raises
OUT and RELEASE at once, with no clock in that path. RELEASE turns the reset amplifier's output
devices off at their cascode gates, and from then on the V/I converter (1 mS, referred to VMID) and
the discharge current Idis (30 uA, never switched) meet on Cint. After the 400 ns gate the sequencer
raises ARM. ARM opens the switch at the V/I's input and ties the input to VMID, so a later hit adds
nothing, while the V/I's own zero-input current stays on Cint, and it arms the width comparator. OUT
falls when Cint crosses VREF. The width is then C(VSTART - VREF)/Idis plus the signal charge over
Idis, so the clock edge that ends the gate moves nothing. VSTART - VREF is VMID, filtered over
20 us, copied through a mirror into a resistor ratio (0.952 VMID), never VDD. When OUT has fallen the sequencer drops
RELEASE for 100 ns, the reset amplifier brings Cint back to VSTART, and the channel is ready again.

The reset amplifier has an NMOS pair, because a PMOS pair cannot sense 0.6 V at 1.08 V, and
cascoded outputs whose PMOS gate is referred to VDD, so supply ripple at 50 MHz leaves about
0.1 mVpp on the idle Cint. A separate boost output helps it slew after a full-scale hit.

| Event | Time after DISC |
|---|---|
| OUT rises, Cint released | at once (asynchronous) |
| ARM, end of the gate | 400 to 410 ns |
| OUT falls at 0 pC (W0) | see W0 in the results |
| OUT falls at 50 pC | W0 plus about 230 ns |
| window bound, OUT forced low | 840 to 850 ns |
| reset of Cint | 100 ns, from 20 to 30 ns after OUT falls |

Test mode (TEST high) closes the CAL switch, so a falling step on CAL draws 8 pF times the step
out of IN, 1 pC for each 125 mV. CALEN follows TEST only while the channel is idle, and the CAL
shunt holds Ccal's inner plate at VMID, the level of IN, so a mode change draws no charge. The
sequencer still takes no hit for 500 ns after CALEN changes, while the filter settles. A STROBE
edge in test mode starts a conversion with no charge, which gives the pedestal.

The supply is decoupled by 1.2 nF of MOS capacitance behind 1.0 ohm of rppd in eight sections.
The loss damps the bond wire, so the pin sees no more ripple than the source (19.9 mVpp under the
bench's 20 mVpp square wave, decap_block, schematic, every corner).

### Power-up and overload

The power-up time is 25 us from the moment VDD has reached its level. From then on a 2 pC hit
reads within 0.1 pC of the settled channel's after a linear ramp from 0 V of 1 us or 20 us, and
after VDD has been at 0 V for 2 us and come back in 0.1 us, with VMID and VTH up before VDD as the
benches supply them (startup bench, every corner). A supply detector in the integrator holds two
timers at zero while VDD is below about 0.96 V at slow, 0.74 V at typical and 0.40 V at fast.
The integrator's bias filter stays bypassed for 8 to 10 us after that and the VMID filter in
qtc_vref for 19 to 22 us, so a dropout starts the sequence again. Most of the 25 us is the VMID
pin's own recovery: the unpowered channel draws 39 to 95 uA out of VMID, and the benches' 10 ohm
and 1 uF bring the pin back with 10 us, so a stiffer VMID source would shorten it (not simulated).
The detector's levels, the bypass times and the VMID currents come from one-off decks on the
schematic with the extracted integrator (2026-12-23, not committed).

The start-up bench holds RST_N low until 0.5 us before its first hit and reads that hit against
a run of the settled channel. It does not release RST_N while the supply rises. A conversion
started then ends at the window bound like any other, 0.85 us after it starts, well inside the
power-up time.

A hit of ten times full scale holds OUT to the window bound (about 845 ns). The termination takes
most of its charge out of the VMID pin, which the bench's 10 ohm and 1 uF return with 10 us. The
ladder sees VMID through its 20 us filter, so W0 moves little. The pileup bench reads a 2 pC hit
1.0 us after such a hit, and `make overload-recovery` reads them 1, 4 and 8 us after it and
prints when the reading is back within 0.1 pC; both are in the results. A stiffer VMID source
shortens the recovery further.

A hit that arrives while the channel is busy is lost, and without a clock a hit leaves OUT high.

### Channel model

model/qtc_channel_model.sv is the channel written as its equations in SystemVerilog, with real
numbers and the sequencer as built inside it: the termination and the LNA's gain and pole, the
Sallen-Key filter in fc and Q, the V/I's Gm with its rise and clamps, Cint with the discharge
and the pedestal, and both comparators with their offsets and delays. It runs in Icarus. The
model bench (benches/model.py) runs the block benches at a corner, gives their figures to the
model, runs a transistor channel with 2 and 50 pC hits, and compares the widths. The long
records (Poisson hits at a 1 MHz mean, pedestal and gain against temperature and the DC supply,
charge-resolution histograms) are make targets on the model, and their results are in the
datasheet and the design notes.

## Production test

The tester reads each channel's pedestal and gain in test mode. With TEST high it gives one
STROBE edge, whose conversion carries no charge and so gives the pedestal, and then a ladder of
falling CAL steps from 1 to 8 pC (125 mV a pC), one conversion each. We keep the OUT widths in a
plain-text record, one line for the STROBE conversion and one for each step, in ns and pC:

    # ibaqt CAL ladder record: charge in pC, width in ns
    strobe 501.2076
    cal 1 505.9232
    cal 2 510.5039
    ...

`python3 -m tester RECORD` fits width = intercept + gain * q to the steps by least squares and
prints its figures as `name = number` lines, then a pass or FAIL for each limit and a verdict.
It exits with 0 for a good channel, 1 for a channel out of limits and 2 for a record it cannot
read (missing, empty or garbled, without exactly one strobe line, or with fewer than three step
charges).

| Figure | Meaning | Limit | From |
|---|---|---|---|
| gain_ns_per_pc | slope of the ladder's line | above 0 | channel timing, since the width is the only reading of charge |
| intercept_ns | the ladder's line at 0 pC | | |
| pedestal_ns | width of the STROBE conversion (W0) | above 444 ns | channel timing, the latest ARM (410 ns) plus the width comparator |
| cal_offset_pc | intercept less pedestal, through the gain: the charge that the CAL switch adds to a step | within 0.1 pC | specification, the 0.1 pC of a reading shift |
| residual_pct | largest step's distance from the line, as a share of 8 pC | at most 0.5 % | specification, the CAL ladder row |
| width_50pc_ns | pedestal plus 50 pC through the gain | below 840 ns | channel timing, the earliest window bound |

The ladder bench (benches/ladder.sp) runs the same sequence on transistors. STROBE rises at
0.9 us, once the channel is ready after the mode change, and the steps follow from 1.7 us, 1.25 us
apart. Its measure prints pedestal_ns and cal_offset_pc beside nonlin_pct, which still comes from
the steps alone. `make tester-fit` writes the record of a ladder run and passes it through the
tester. It takes the folder of `signoff sim signoff/ibaqt.toml ladder --corner typ --out DIR` as
`LADDER_RUN=DIR` (build/ladder_typ by default).

In the fresh-clone run on f836d5f (schematic with the extracted integrator, 2026-12-23) the
tester reads a gain of 4.649 ns/pC, an intercept of 500.56 ns and a STROBE pedestal of
500.53 ns from the ladder bench at typical, so the CAL switch adds 0.005 pC. The largest
residual is 0.135 % of 8 pC (ladder.nonlin_pct, the same figure) and the 50 pC width 733 ns,
and the channel passes. doc/cal_ladder_fit.png is drawn from that record by
`make ladder-png`. tests/cases/ladder_typ.txt is the record of an earlier run of the same deck
(e4c4c82, circuits before the noise changes: 4.598 ns/pC, 0.049 %), which the tester's test keeps.

## Changes from the plan

| Plan | Now | Reason |
|---|---|---|
| LNA 0.75 mA | 1.50 mA, input pair 2 x 1600u/1u | noise and flicker at IN (design notes: LNA noise) |
| Rterm 66.7 ohm, Rin 200 ohm, Rf 500 ohm | Rterm = Rin = 100 ohm, Rf 250 ohm, and 150 ohm with 80 pF from IN to VMID | the amplifier's noise reaches IN through 0.018 S instead of 0.023 S; the branch holds the match to 100 MHz and the loop's margin (design notes: LNA with 100 ohm in the termination) |
| filter R 1 kOhm, C3 22.8 pF, C4 30.8 pF | R 500 ohm, about 95 pF in all | resistor noise; the buffer's delay raises Q |
| filter buffer with a class-AB PMOS output | PMOS pair into a long NMOS mirror, NMOS output under a 375 uA pull-up | noise, and supply rejection at 50 MHz (design notes: noise attempts 1 and 2) |
| V/I output mirror 1:1 with 850 ohm | 1:2 with 405 ohm, follower inputs 320u/1u, folds on 30 uA | the followers' bias reaches Cint at half weight (design notes: V/I output mirror 1:2) |
| ARM steers the V/I's signal off Cint | ARM gates the V/I's input to VMID | the zero-input current stays on Cint with no steering at all (design notes: pedestal current followed the clock phase) |
| reset amplifier's pair in qtc_vref, its outputs in qtc_integrator | the whole amplifier in qtc_integrator | its inputs, CINT and VSTART, are integrator ports already, and the gate lines stay short |
| VSTART - VREF from VMID through a ratio | 0.952 VMID from VMID filtered over 20 us, ladder on a cascoded 1:8 mirror, VREF 0.27 V, VSTART 0.6 V | W0 centred between ARM and the window bound, VSTART stiff against the reset pair's kicks, and the ladder deaf to the VMID pin's recovery after an overload (design notes: ladder mirror of 1:8) |
| about 1 nF behind at least 0.4 ohm | 1.2 nF behind 1.0 ohm | with 0.4 ohm the pin swung 21.7 mVpp, wider than the source |
| power-up time at most 5 us | 25 us from VDD at its level | the VMID pin's recovery after the unpowered channel's draw, and a bias filter of 100 kOhm and 40 pF whose leakage offset settles in 4 us (design notes: power-up on a supply detector) |
| the model solves the LPF, the integrator and both comparators on a 0.1 ns step | 0.1 ns while the input moves and for 20 ns after, 2 ns through the filter's tail, and the exact exponential of Cint between events | a fixed 0.1 ns step in Icarus ran the 2 and 50 pC record only about 190 times faster than the transistors; the widths moved by 0.04 ns at most (design notes: channel model) |
| clock through 50 ohm with 0.5 ns edges, about 20 s per simulated us | the same edges from XSPICE's square source with no pin load and a 5 ns largest step: 8 timepoints a quiet clock period, about 40 s per us | a PULSE source with the pin load took 55 timepoints a period, 55 to 120 s per us (design notes: simulation time) |

## Ports

| Port | Direction | Level | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | corner VDD through 1 ohm and 1 nH |
| IN | analog in | VMID, pulses down to -167 mV | PMT current source with 5 pF, 1 nH bond wire |
| VMID | bias in | 0.35 V | 10 ohm and 1 uF at the pin |
| VTH | analog in | 1.5 mV (0.6 mV at IN) above the channel's own trip point, trimmed on each channel; the benches use VMID + 1.5 mV | 1 kOhm and 10 nF |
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
failed is on the pending list, signoff/pending, which `make test` prints at its end. `make test`
runs both configurations: signoff/ibaqt.toml (the channel, kind models) and
signoff/qtc_integrator.toml (the drawn integrator, kind analog, with DRC, LVS and its own row).
The project also needs ngspice 45 with its XSPICE code models, Icarus Verilog, KLayout, Magic,
Netgen, the IHP SG13G2 kit under PDK_ROOT, and OpenROAD, Yosys with read_slang and
OpenROAD-flow-scripts under FLOW_HOME for the sequencer's flow.

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=psrr CORNER=slow` | one bench at one corner |
| `make blocks` | the block benches at one corner |
| `make layout`, `make layout-png` | the integrator's GDS in build/gds, and its picture in doc/ |
| `make crossings` | the block benches at the crossings of the ranges (slow and cold, fast and hot at 1.08 V, and passives against transistors), outside CI |
| `make mismatch` | func and inl on 20 fixed-seed mismatch samples at typical, outside CI; `MISMATCH_CORNER=slow MISMATCH_BENCHES=func SEEDS=2` runs one draw of another bench at another corner |
| `make lna-drive` | the LNA alone at 50 pC at the slow corner |
| `make overload-recovery` | 2 pC hits 1, 4 and 8 us after a hit of ten times full scale at the three corners, outside CI |
| `make timetable` | the simulated time, wall seconds and timepoints of every run of the last sign-off run |
| `make logic-bench` | the sequencer's logic bench in build/logic: the testbench on the channel model and the reset test, as signoff runs them |
| `make flow` | the sequencer through the kit's OpenROAD flow in build/flow, printing its routing markers and its worst setup and hold slack |
| `make tester-fit LADDER_RUN=DIR` | the tester's record and verdict of a ladder run made with `--out DIR` |
| `make ladder-png LADDER_RUN=DIR` | the same record's fit in doc/cal_ladder_fit.png, with matplotlib from requirements-plot.txt |
| `make model-runs` | the model bench and the noise bench at typical in build/records/runs, which the next two targets read |
| `make model-rate` | 4,000 Poisson hits at a 1 MHz mean on the model, each read against the same charge alone |
| `make model-resolution` | readings of 0.5, 2 and 50 pC on the model with the .noise estimate added as seeded Gaussian samples |
| `make model-temperature`, `make model-supply` | the model bench at -20 to 85 C and at 1.08 to 1.32 V (typical process): pedestal and gain on the model and on transistors |
| `make plots` | the datasheet's curves in doc/ from the runs of a sign-off run (SIGNOFF_RUN, build/signoff/ibaqt/spec by default) and the resolution record |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; qtc_channel.spice joins them |
| layout/ | the KLayout script that draws qtc_integrator from the kit's PCells, and its picture script |
| logic/ | the sequencer in SystemVerilog, its directed test, the logic bench's testbench and reset test, and make rules |
| model/ | the real-number channel model in SystemVerilog, with qtc_seq inside, and its record testbench |
| flow/ | the sequencer's OpenROAD flow: its configuration, constraints, timing script and report reader |
| benches/ | the channel benches (ngspice decks), benches/blocks/ the block benches, benches/crossings/ the crossing corners, benches/records/ the records outside CI |
| measure/ | the readout of OUT pulses and of the noise record, run after each bench, the model's settings and records, the datasheet's table and curves, and the run-time table |
| tester/ | the production tester's fit of the CAL ladder and STROBE record, its record writer and the fit's picture |
| signoff/ | the two sign-off configurations, the copied limits, and the pending list |
| doc/ | the datasheet with its curves, design notes, the design review and the integrator's layout picture |
| tests/ | unit tests of the readout, the channel model and its records, the datasheet's table, the tester, the flow's report reader and the logic bench's reader, their input files in tests/cases/, and the planted faults in tests/faults/ |
