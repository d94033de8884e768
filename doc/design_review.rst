Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reading and hand
calculation, against the specification and the kit's figures (rows 1 to 9). The first cut was
then simulated on its schematic at typical, slow and fast, and the revised plan read once more
against the first cut's netlists (rows 10 to 22). Rows 23 to 26 were met while building the
channel, rows 27 to 31 at the crossings of the ranges, and rows 32 and 33 in the mismatch
runs. Rows 34 to 42 come from measuring the channel with its drawn integrator as a whole
(a sign-off run in a fresh clone, the noise record device by device, cases outside the project
at the three corners) and from a second hand check of the fixes. Each row is a case that broke the plan or the circuit, worked through to a number.
"Covered by" names the bench or run that must show each fix; where the fix does not yet meet
its figure, the row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 50 pC hit needs 1 to 2 mA sourced by the LNA into Rf and the filter. A common-source
       NMOS output with a 0.85 mA load opens the loop above about 33 pC, and the filter buffer
       must sink 0.3 mA through C4. Class-A bias for both breaks the 4 mW row.
     - fatal
     - Class-AB outputs in the LNA and in the filter buffer.
     - inl and func_corners at slow; the LNA drive bench (``make lna-drive``)
   * - 2
     - A 0.5 pC hit with a 1.0 mV level at IN fires a DISC of 8 to 10 ns or none at all. A
       two-flop synchroniser on DISC misses up to 20% of such pulses, after OUT has risen and
       Cint has been released, so OUT stays high until RST_N.
     - fatal
     - Trigger level 0.6 mV at IN. DISC sets the asynchronous HIT flop, which drives OUT and
       RELEASE, and the synchroniser samples HIT.
     - inl (0.5 pC point) at slow; the sequencer's directed test (DISC of 2 to 10 ns at
       several clock phases)
   * - 3
     - A 50 pC hit then a 2 pC hit 1.0 us later. VSTART came from a resistor ratio on a weak
       bias, an NMOS or transmission-gate reset switch barely conducts at 0.65 V from 1.08 V
       at ss and -20 C, and the channel was ready only 10 ns into the reset.
     - fatal
     - VSTART buffered by a class-AB stage, a PMOS reset switch, and a reset of 100 ns from
       OUT falling during which the channel stays busy.
     - pileup at every corner, with its second hit 10 ns after the ready time
   * - 4
     - VSTART made from VDD by a divider turns 20 mVpp of ripple into up to 1.5 pC of error,
       and a level of IREF times R spreads W0 with both rppd and Cint, so no W0 fits between
       ARM and the window bound at every corner.
     - serious
     - VSTART - VREF is VMID scaled by a resistor ratio and a mirror, never VDD.
     - psrr_charge at every corner; the model bench's pedestal (model_pedestal_ns) at every
       corner, and ``make model-supply`` for W0 against the DC supply
   * - 5
     - 3-sigma mismatch: 1 mV of DC error ahead of the V/I moves W0 by 16 ns, taking W0 under
       ARM at fast and the 50 pC width past the bound at slow.
     - serious
     - W0 440 to 600 ns with 3-sigma offsets, bound at 850 ns, ready by 950 ns.
     - pileup; ``make mismatch`` (W0 469 to 538 ns and the 50 pC width 685 to 773 ns on 18
       samples at typical); func on five samples at slow and fast, where row 33 stays open
   * - 6
     - The noise sum left out the width comparator, Idis and the V/I output devices, and
       integrated over 400 ns rather than the width (up to 600 ns): 0.077 pC against 0.05 pC.
     - serious
     - Integrate over the longest 2 pC width, 0.05 ns rms comparator, V/I Gm of 1 mS with a
       40 pF Cint and 31 uA Idis.
     - noise at typical and slow, with each block's share
   * - 7
     - 20 mVpp ripple at 50 MHz reaches the reading through the width comparator (0.25 mV
       allowed was 0.08 pC), the filter buffer and a V/I whose PMOS output turns 10 mV into
       5 uA.
     - serious
     - 0.1 mV at the comparator input, 32 dB at 50 MHz in the buffer and the V/I, cascode
       gates referred to their own rail; 30 dB in the LNA against false triggers.
     - psrr_charge and psrr_false_hits at every corner
   * - 8
     - A 1 V CAL step with test mode off through 50 fF of switch coupling is 0.05 pC, the whole
       row.
     - minor
     - Series and shunt switch, 10 fF off-state coupling.
     - cal_isolation at every corner
   * - 9
     - After a 50 pC hit the termination has drawn 37.5 pC from VMID. With 100 nF at the pin
       VMID is still 0.14 mV low 1 us later.
     - minor
     - 1 uF at the VMID pin in every bench, and the V/I refers to VMID.
     - pileup
   * - 10
     - At ss, 1.08 V and -20 C the PMOS reset switch passes VSTART (0.58 V) with its gate at
       VSS, below its threshold. Idle Cint sits 16 mV below VSTART and is still 96 mV low 1.0 us
       after a 50 pC hit, so the next 2 pC hit reads about 20 pC short.
     - fatal
     - Active reset. An amplifier with an NMOS pair compares CINT with VSTART, and its own
       cascoded output devices drive Cint while idle. RELEASE turns them off at the cascode
       gates, which swing from rail to rail, so no device in the Cint path relies on a threshold
       near the level it passes.
     - reset_block (Cint after a 50 pC conversion and after an overload, 100 ns into the reset)
       and the stability bench's reset loop at every corner; pileup and pileup_ready at every
       corner
   * - 11
     - The supply-rejection bench sat at VDD - 10 mV before its ripple and at VDD on average
       during it, and VSTART moved 0.32 mV and VREF 0.07 mV for each mV of VDD at slow, about
       0.8 pC of the bench's figure.
     - serious
     - The ripple source keeps the mean at the corner's VDD from the start. VSTART - VREF comes
       from VMID through R1, a mirror and R2, with both mirror drains referred to ground.
     - psrr_charge at every corner; the DC sensitivity figures of reset_block; the pedestal's
       and gain's DC supply sensitivity in the datasheet (``make model-supply``: -93 ns/V and
       -14 %/V on the schematic at typical), which the tester's calibration must allow for
   * - 12
     - 20 mVpp of square ripple through 1 ohm and 1 nH rings against 200 pF of decoupling near
       350 MHz and reaches 36 mVpp at the pin.
     - serious
     - qtc_decap is 1.2 nF in eight sections, each behind 8.3 ohm of rppd (1.0 ohm in all). The
       pin sees 19.9 mVpp against the source's 20 (decap_block, schematic, at the three
       corners), and a 10 mV supply step does not overshoot.
     - decap_block; psrr_false_hits and psrr_charge at every corner
   * - 13
     - Noise over the gate was 0.102 pC at typical (0.137 pC over 600 ns) against 0.05 pC, with
       the V/I's follower inputs, the LNA's pair and the filter buffer's devices on top, and
       VREF and the width comparator left out.
     - serious
     - The noise bench counts each part over its own window: the currents into Cint over the 405
       ns gate, the discharge over the 2 pC width, CINT at the release and VREF at the crossing
       as samples from 1 kHz, and the width comparator. The filter buffer was rebuilt for a
       third of its noise.
     - noise at typical and slow, with each block's share (pending)
   * - 14
     - The start-up bench fired its first hit 2.9 us after the supply ramp, while the
       integrator's bias filter was still bypassed until 6 to 11 us, so the first 2 pC hit read
       2.17 pC off at slow.
     - serious
     - A power-up bypass that ended 2.1 to 3.3 us after the ramp, with a power-up time of 4 us.
       It is replaced by the supply detector of row 43.
     - startup at every corner
   * - 15
     - A 10 pC hit read back through the 2 and 50 pC line at slow gave 0.303 pC against 0.3 pC,
       because the filtered charge that passes before Cint is released depends on the amplitude.
     - minor
     - No change of its own. With the V/I's zero-input current on Cint through the whole
       conversion (row 17) the slow figure is 0.20 pC (sign-off run of 2026-12-21, schematic
       with the extracted integrator).
     - func_corners at every corner
   * - 16
     - TEST rising 0.3 us into a 2 pC conversion closed the CAL switch at once, with Ccal's
       inner plate held at VSS, and drew 2.8 pC from IN inside the gate (2.3 pC on the reading).
     - serious
     - CALEN moves only while the channel is idle, two cycles after the synchroniser has shown
       no hit, and the CAL shunt holds Ccal's inner plate at VMID, the level of IN.
     - the TEST-edge hit of calisol (own row mode_change) at every corner; the sequencer's
       directed test
   * - 17
     - 2 pC hits at four clock phases read 1.1 ns apart (0.27 pC), because steering the V/I off
       Cint at ARM also steered its zero-input current of about 4 uA, and ARM follows the clock.
     - serious
     - Nothing is steered at ARM. ARM opens the V/I's input switch and ties the follower's gate
       to VMID, so only the signal leaves Cint and the V/I's zero-input current stays on Cint.
       The folding bias was moved so that the VMID side's common-gate device leaves triode,
       which brought that current from 3.8 to 0.07 uA at typical (3.7 uA at fast).
     - the clock-phase hits of func (own row clock_phase) at every corner; late_hit
   * - 18
     - A hit of ten times full scale ends at the window bound, and a 2 pC hit 1.0 us later read
       0.13 pC low at typical. Nothing stated the channel's overload behaviour.
     - minor
     - The pileup bench reads a 2 pC hit 1.0 us after such a hit at every corner, and ``make
       overload-recovery`` prints when the 2 pC reading is back within 0.1 pC. Three quarters
       of the big hit's charge leaves the VMID pin through the termination, and W0 followed
       the pin's 10 us recovery, so qtc_vref now takes VMID through a 20 us filter before the
       ladder.
     - the overload hit of the pileup bench (own row overload_recovery) at every corner
   * - 19
     - 0.1 pC at IN is 0.30 mV on Cint, so a reset that just meets 0.37 mV leaves 0.12 pC.
       VSTART as a bare ladder node settled in 86 ns and VREF in 589 ns, and the width
       comparator kicks VREF by 0.7 to 2.3 mV at each decision.
     - serious
     - The reset settles to 0.15 mV in 100 ns. VSTART is only the reset amplifier's input and
       carries no current, and VREF is held by a large capacitor.
     - reset_block at every corner; pileup and pileup_ready
   * - 20
     - The discharge, references and comparator line (0.012 pC) was exceeded by its own parts
       (0.025 pC), and sampled levels read through a window are under-counted.
     - serious
     - Sampled terms count with their full variance from 1 kHz, and the reset amplifier and the
       comparator have lines of their own.
     - noise at typical and slow
   * - 21
     - Resistors alone take 0.026 pC and the input devices another 0.031 pC, and the plan's 2.7
       mW power table was stale.
     - serious
     - Noise and power are sized together against a power table from measured currents.
     - noise and power
   * - 22
     - With the VSTART reservoir gone, the reset amplifier holds CINT against ripple with 40 pF
       alone, and 0.84 to 1.7 mVpp on CINT frozen at the release is 0.14 to 0.28 pC.
     - serious
     - The reset amplifier's output PMOS has its gate referred to VDD and is cascoded, for 36.5
       dB at CINT at 50 MHz while idle.
     - reset_block's idle ripple on CINT; psrr_charge at every corner
   * - 23
     - The gate never closed. A 50 pC hit 30 ns after ARM adds its whole charge to the running
       2 pC conversion, which then reads 52 pC. At 1 MHz Poisson rate about 11% of 2 pC
       readings see a hit in that interval.
     - serious
     - At ARM the V/I output is steered off Cint into a dummy node, and Idis stays on.
     - the late hit of the pileup bench, with its own rows late_hit and late_hit_pulses (met
       at every corner)
   * - 24
     - A 1 kOhm reset switch with 40 pF settles 0.45 V to 0.3 mV in 290 ns, not in the 100 ns
       reset. At W0 of 600 ns a 50 pC hit leaves 6 mV on Cint for the next hit 1.0 us later
       (2 pC of error). The Idis drop across the switch was left out of W0.
     - serious
     - First a 160u/0.13u PMOS switch and a stronger VSTART buffer, which still settled in 124
       to 142 ns. The switch has since given way to the active reset of row 10, and VSTART to
       the stiffer ladder of row 26.
     - the pileup bench's hit 10 ns after the ready time (own row pileup_ready). That hit lands
       at the earliest time the sequencer accepts, so it is the worst case for any W0.
   * - 25
     - Test mode switched on: the CAL switch joins Ccal, held at VSS, to IN and pulls 2.8 pC out
       of it. The discriminator fires some 20 ns later, after the one busy cycle of the plan, and
       a conversion starts with no hit.
     - minor
     - The sequencer takes no hit for 500 ns after TEST changes, which also lets the filter
       settle.
     - the sequencer's directed test; the ladder bench (no false pulse)
   * - 26
     - With the active reset in the channel, the reset pair's gate charge kicked VSTART by 1 to
       1.5 mV each time it steered, and a 60 kOhm ladder node with 7.4 pF took 0.44 us to
       recover. Cint followed VSTART and ended the reset 0.33 mV short at slow, so pileup read
       0.129 pC and the ready-time hit 0.16 pC.
     - serious
     - The ladder runs on eight times the current through units of eight in parallel (7.5
       kOhm at VSTART), with 29 pF on VSTART. The reset now ends within 0.02 mV at slow and
       0.12 mV at fast (reset_block, schematic with the extracted integrator, 2026-12-21).
     - reset_block at every corner; pileup and pileup_ready (met at every corner)
   * - 27
     - At the crossings fast and hot at 1.08 V and fast with worst-case passives, the reset
       leaves Cint 0.22 and 0.17 mV high after an overload. The width comparator flips as Cint
       passes back up through VREF and kicks VREF by 0.8 mV, which reaches VSTART through R2.
     - minor
     - None yet. A reference tap of the comparator's own, through a resistor into a local
       capacitor, or a buffer. Open in signoff/pending.
     - reset_block in ``make crossings``
   * - 28
     - CINT minus VREF moves 0.014 mV per mV of VDD at fast and hot at 1.08 V, and the idle
       ripple on CINT is 0.11 to 0.25 mVpp at the crossings against the 0.1 mVpp budget. The
       output cascode XMCP is in triode there.
     - minor
     - None yet. The cascode's gate bias from a replica of XMCP. Open in signoff/pending.
     - reset_block in ``make crossings``; psrr_charge at the three sign-off corners
   * - 29
     - With best-case capacitors the filter buffer slews at 50 pC and loses 1.7% of the charge
       at fast and hot at 1.08 V, and its peak of 145 to 170 mV is past the V/I's input range.
     - minor
     - None yet. A class-AB pull-up in the filter buffer. Open in signoff/pending.
     - lpf_block in ``make crossings``; inl has not run at the crossings
   * - 30
     - The width comparator's first stage has 0.12 V across its pair at the ff crossings, a gain
       of 5.4, 78 uV of noise and a 0.9 mV kick on VREF.
     - minor
     - None yet. A load with a lower Vgs. Open in signoff/pending.
     - wcomp_block in ``make crossings``
   * - 31
     - At ff, 1.32 V and 85 C with worst-case resistors the discriminator's preamp pair has 56
       mV across it, and the systematic offset is -0.39 mV at IN against the 0.6 mV level.
     - minor
     - None yet. A tail current set against a replica of the load resistor. Open in
       signoff/pending.
     - disc_block in ``make crossings``
   * - 32
     - Under mismatch at typical, 2 of 20 samples hold DISC high at rest: the discriminator's
       trip point lies 1.645 mV above VMID against VTH at 1.5 mV. The trigger level of 0.6 mV
       at IN is 1.4 sigma of the threshold offset before trim.
     - serious
     - VTH trimmed on each channel, as the specification's "before trim" implies: the trip
       point found with IN at rest and VTH set 1.5 mV above it. Shown on the two samples by
       one-off decks; the trim is not in the committed benches. Open in signoff/pending.
     - ``make mismatch`` (seed 4)
   * - 33
     - W0 spreads by 19 ns sigma under mismatch, mostly from the V/I's quiescent currents on
       Cint and the LNA's offset during the gate. At fast one of five samples has W0 near
       432 ns, under the 444 ns budget: a 0.5 pC hit has Cint cross VREF about 1 ns after ARM,
       and a charge under about 0.3 pC would cross before it.
     - serious
     - None yet. A V/I whose quiescent current does not cross Cint's node, or a baseline
       sampled while idle at the V/I's reference input. Open in signoff/pending.
     - func at fast on seed 2 (``make mismatch MISMATCH_CORNER=fast``); the block-by-block
       estimate in the design notes
   * - 34
     - 2 pC hits at several clock phases under mismatch. At ARM the V/I's input moves from the
       filter's output to VMID, so the front end's offset at that input (0.80 uA sigma from the
       LNA and 0.36 uA from the filter, through the V/I) flows on Cint only until ARM, which
       follows the clock. That is 0.07 pC at IN peak to peak for each sigma, and 0.039 pC at
       slow with no mismatch against the clock_phase row's 0.05 pC.
     - serious
     - Not mended. A correction held as a current in the filter, servoed while idle, held by
       RELEASE and run fast at power-up, cut the step to 0.11 uA sigma and the clock-phase
       spread to 0.013 pC, but it tracked the filter's output after a late 50 pC hit and after
       a 500 pC hit, which broke the late-hit and overload-recovery rows, and its power-up did
       not settle at slow (design notes: offset correction). It is left out. The channel's step
       is 0.70 to 0.77 uA sigma at the three corners, up to 2.25 uA on 20 samples. Open in
       signoff/pending.
     - ``make mismatch``: the step at ARM from two operating points on 20 samples at typical,
       slow and fast (armstep), and func on the sample with the largest step
   * - 35
     - The stability bench broke the V/I's follower loops in a hand-kept copy that still had
       the old folding bias, and took the margin as 180 deg less the phase lost from 1 kHz,
       which credits phase already lost below it.
     - serious
     - The stability bench opens every loop in the channel as signoff supplies it, with the
       integrator extracted, and takes the margin from 1 Hz with the sign of the loop gain
       checked. On the drawn block the V/I's IN follower at full scale had 41.5 deg, and XCF1
       went from 11 to 14 um. The reset amplifier with its slew boost conducting has -11 to
       -17 deg and oscillates at 26 MHz in a transient; the changes tried fell short, and the
       stability row stands pending.
     - stability at every corner
   * - 36
     - The window under mismatch. At slow the 50 pC width is 819 ns against the bound at 840
       to 850 ns and spreads 24 ns sigma (one of five samples reached 839 ns); at fast one of
       five samples has W0 near 432 ns against ARM plus the width comparator at 444 ns. W0's
       corner spread (about 100 ns of it from Cint's 10 % corner), the 0.5 to 50 pC span and
       3 sigma at each end need about 475 ns where 396 ns are free.
     - serious
     - None yet. A lower gain (about 3.4 ns/pC with the offset correction of row 34), with Idis
       and VSTART - VREF raised together to keep W0 centred, and a faster width comparator.
       Open in signoff/pending.
     - func and inl in ``make mismatch`` at slow and fast, with the least margin to ARM and to
       the bound
   * - 37
     - A hit of 1000 pC reads 811.7 ns at typical and 832.4 ns at fast, shorter than a 500 pC
       hit at the bound, and at fast its OUT rises 17.6 ns after the pulse. IN falls to
       -1.35 V, the LNA's output first dips to 0.2 V and the filter's output falls below VMID
       for 30 ns, so Cint first loses charge. At 500 pC IN is held only by the CAL switch's
       drain junction.
     - serious
     - None yet. An LNA and filter buffer that never turn the wrong way when overdriven, a
       clamp that holds IN above about -0.5 V up to 1000 pC (in the macro or the pad's ESD
       diode in the benches), guard rings on IN and the filtered nodes, and a stated maximum
       charge. Open in signoff/pending.
     - the overload bench with 100, 500 and 1000 pC at every corner (widths, lead times, IN's
       least voltage)
   * - 38
     - The integrator bench drove the V/I with ideal pulses of 77 mV peak at 50 pC, where the
       filter gives 94 mV at slow and 145 to 170 mV at the low-supply crossings, so the
       integrator's own INL row was taken on a gentler drive than the channel gives.
     - serious
     - The integrator bench drives the V/I through the kit-built LNA and filter from the PMT
       source, and prints XMF1's drain-source voltage less its saturation voltage at the 50 pC
       peak. integrator_inl is met at 0.83, 0.71 and 0.76 %, but at slow XMF1 leaves saturation
       by 38 mV, which stands in signoff/pending with the full-scale compression.
     - integrator_inl and the bench's headroom figure at every corner
   * - 39
     - A whole CI run took 60 to 87 minutes on 8 cores and about 21,000 CPU seconds in its
       benches, against 30 minutes, a hard limit of 120, and machines with 2 cores. About 55
       timepoints followed each clock period, and the records were 239 us in all.
     - serious
     - The clock comes from XSPICE's square source through the same 50 ohm with no pin load, and
       the benches run with a 5 ns largest step: 8 timepoints a quiet clock period against 55,
       with func, pileup and phase within 0.0021 pC of their old figures. Rows that share a
       reference hit share a deck, hits are 1.0 us apart, the overload's later probes are a make
       target, and the planted CAL fault is caught on a block bench: 145 us of channel records
       against 239 (design notes, simulation time).
     - the CI log's duration; the time table in the design notes
   * - 40
     - Noise device by device at typical: the V/I's own devices 0.084 pC over the width, the LNA
       0.046, the ladder 0.041 sampled, the filter 0.025, the discharge 0.020, the reset and the
       bias 0.018 each, the width comparator 0.011; 0.113 pC in all. The V/I's followers run
       with a gm below 1/RG, so the noise of their sinks and loads reaches Cint amplified, and
       the ladder's 1:8 mirror multiplies its diode's noise by eight.
     - serious
     - Partly mended in three recorded attempts (design notes: noise and power). The V/I's
       output mirror is 1:2 with RG at 405 ohm and larger follower inputs (0.084 to 0.058 pC).
       The LNA has Rterm = Rin = 100 ohm and Rf 250 ohm with a 150 ohm, 80 pF branch that holds
       the match to 100 MHz (0.046 to 0.035). A 1:4 ladder mirror with a filtered copy gate
       (0.041 to 0.012) broke the start-up row at slow, and the filter buffer's class-AB output
       cost supply rejection; neither is used. 0.090 pC at typical and 0.076 at slow. The noise
       row stays open in signoff/pending.
     - noise at typical and slow with each block's share, and power, in the sign-off runs
   * - 41
     - A 10 pC hit read back through the 2 and 50 pC line at typical process, 1.2 V and -20 C
       is 0.337 pC off against the func rows' 0.3 pC. The curve bows: an off-grid 27 pC hit
       reads 1.1 to 1.3 % of full scale above the line, with the filter buffer slewing and the
       LNA compressing at full scale.
     - serious
     - None yet. The full-scale slewing and compression mended for INL at or under 0.75 % at
       every corner. Open in signoff/pending.
     - func and inl at typical process at -20 C and 85 C in ``make crossings``; inl at every
       corner
   * - 42
     - VDD falling 30 mV in 5 ns, 0.2 us into a 2 pC conversion, moves the reading by
       -0.33 pC, and +0.25 pC when it rises back inside the next.
     - minor
     - None yet. The paths (Idis, the V/I's zero-input current, the ladder's settling) traced
       and the sensitivity stated in the datasheet, with 0.1 pC for such a step as the aim.
       Open in signoff/pending.
     - a supply-step channel bench outside CI
   * - 43
     - The bypass timer started at VDD's first rise. A 2 pC hit read 52 pC off after a 20 us
       ramp and 34 pC after a dropout (945729f, schematic).
     - fatal
     - Supply detector, 100 kOhm bias filter, 25 us power-up time.
     - startup bench
