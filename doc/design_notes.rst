Design notes
============

Each entry is a failure met while designing the channel, with its cause and the fix. Figures
are from the schematic, in block benches run with ``signoff sim`` unless an entry says otherwise.

Front end
---------

Wide single-finger devices look weak
   A 40 um wide PMOS drawn as one finger needed 0.73 V of Vsg at 100 uA, against 0.53 V for
   the same width in ten fingers. Every wide device is now split into fingers of 5 um or less.

PMOS threshold at the slow corner
   The lv PMOS threshold is 0.55 V at typical and 0.61 V at ss and -20 C, which left the LNA's
   input pair without headroom at 1.08 V. The pair's bulk is tied to its common source and
   the pair runs at low current density, which leaves 0.25 V across the tail at slow.

LNA gain 3% low
   The rppd head resistance is about 70 ohm um in total, not the 35 ohm um we first assumed
   (sheet 259 ohm/sq measured). The resistors are now sized as 260 l/w + 70/w, so Rterm is
   10u by 2.296u, Rin 4u by 2.808u and Rf 4u by 7.423u.

LNA supply rejection of 8.6 dB
   The Miller capacitor tied the output PMOS gate to OUT, so VDD ripple reached the output
   at 50 MHz. The compensation capacitor now goes from OUT to the NMOS cascode source,
   which gave about 25 dB. The same change oscillated near 500 MHz in the filter buffer, whose
   output drives C4 rather than a resistor, so the filter buffer keeps Miller compensation.

Filter Q of 0.646 with the planned capacitors
   The buffer's finite bandwidth raises Q and lowers fc. C4 was cut to 24.7 pF and C3 to
   22.7 pF, which gives Q 0.588 and fc 5.93 MHz at typical.

Shared VMID in a two-copy bench
   Two LNA copies sharing one VMID node corrupted the 2 pC reference of the loop probe. Each
   copy now has its own 10 ohm and 1 uF.

LNA noise of 11 nV/rtHz at IN
   The first LNA (200 uA tail, 200u/0.5u input pair) gave 11.3 nV/rtHz at IN at 1 MHz, with
   input-pair flicker, folding sinks and loads each near the top. The pair is now 2 x 1600u/1u
   on an 840 uA tail with long sinks, which gives 4.3 nV/rtHz at 1 MHz and 6.1 at 100 kHz.
   Phase margin fell to 15 deg on the way, because the fold node's 1/gm times the larger pair
   capacitance moved in. The compensation went from 1.5 to 12 pF.

LNA lost its operating point at fast
   The long sinks were mirrored from a short diode, so at fast they took more than half the
   tail and the branches starved. The diode and its copy now have the sinks' length.

LNA systematic offset of 1.3 to 3.7 mV
   The LNA's output sat 1.3 mV (typical) and 3.7 mV (slow) above VMID, against a trigger level
   of 1.5 mV, so at slow the channel fired for ever. The output PMOS needed a gate voltage 70 to
   100 mV away from the load mirror's diode, and the first stage had a gain of only 100 to 200.
   The class-AB pull source now takes its gate from the mirror node, the output device and its
   replica are sized so that their gate sits on the mirror voltage, and the first stage has
   more gain. The output now rests within 0.06 mV of VMID at every corner.

LNA supply rejection after the noise rework
   Ripple reached the cascode bias node and the class-AB pull node. Two 1.35 pF capacitors
   hold them to VSS, which gives 32 to 35 dB at 50 MHz referred to IN.

Filter resistor noise
   With 1 kOhm resistors the filter gave 14 nV/rtHz at its output. The resistors are now
   500 ohm with twice the capacitance (about 95 pF in all), and the buffer's input pair is
   400u/0.5u, which gives 9.9 nV/rtHz.

Filter buffer supply rejection of 8 dB
   The Miller capacitor held the output PMOS's gate to OUT, so its Vsg carried the whole VDD
   ripple at 50 MHz. Moving the capacitor onto the cascode node oscillated near 500 MHz with C4
   as the load. The output is now an NMOS common source under a fixed 375 uA PMOS pull-up, with
   the Miller network unchanged, which gives 34 to 36 dB. At a 300 uA pull-up the NMOS's gm was
   too low to hold OUT against what C4 feeds through, and the 50 pC peak rose by 17%.

LNA at 50 pC, slow corner
   ``make lna-drive`` (the lna_drive block bench at slow, schematic) gave 1.24 mA sourced at
   the 50 pC peak and 2.31 % compression of the output's area against 25 times the 2 pC pulse
   with the 66.7 ohm termination, and gives 1.58 mA and 1.90 % with the 100 ohm network below.

LNA with 100 ohm in the termination
   With Rterm = Rin = 100 ohm and Rf = 250 ohm the op-amp's voltage noise reaches IN through
   0.018 S instead of 0.023 S and the resistors' own noise falls by more than half. The feedback
   factor rose from 0.35 to 0.44 and the output saw 450 ohm, so the crossover moved from 45 to
   75 MHz and the margin fell to 55 deg at typical and 42 deg at fast. IN also rose toward
   Rterm as the loop ran out of gain, 93 ohm at 100 MHz, and the output had to source 1.78 mA
   at 50 pC at slow, where compression reached 6.2 % (lna_drive). A 150 ohm and 80 pF branch
   from IN to VMID now takes over part of the termination above about 13 MHz, where the filter
   no longer passes its noise. It lowers the feedback factor near crossover (72, 81 and 63 deg),
   holds IN at 42 to 60 ohm from 1 to 100 MHz at every corner (lna_block, which now prints it),
   and slows the edge that the amplifier sees, so it sources 1.58 mA at 1.9 % compression. The
   LNA's own peak is 14 to 16 % lower for the same charge. The LNA's share fell from 0.0455 to
   0.0348 pC at typical (noise bench).

Wider LNA output (not kept)
   A 240u output PMOS for the larger drive needed wider loads for its offset, and the inner
   compensation loop then formed a complex pair near 100 MHz with 8 to 20 deg of margin. Wider
   NMOS cascodes restored the margin but cut the supply rejection to 24.5 dB.

LNA supply rejection with the branch
   The branch lowers the loop gain at 50 MHz, and rejection fell to 28.6 dB at slow. The
   cascode gates' and the tail gate's capacitors to their rails went from 1.35 to 6.35 pF and
   from 2.41 to 7.57 pF, which gives 33.0, 30.7 and 34.2 dB (lna_block).

Filter buffer pull-up (not kept)
   A class-AB output in place of the 375 uA pull-up saved 110 uA, but its lower output
   transconductance cut the supply rejection to 29 to 33 dB, and holding the pull-up's gate to
   VDD grew the 50 pC peak from 119 to 162 mV (lpf_block deck at typical). The two 500 ohm
   resistors alone give 0.014 pC, so 0.020 pC would need a 350 to 400 uA tail with little left
   for the output. The buffer is unchanged.

Discriminator preamp gain of 2 to 3
   The first cut had strong-inversion input devices and loads so large that the pair ran in
   triode (76 mV across it). A wide input pair in weak inversion, smaller rppd loads, and a
   common-source stage whose PMOS copies the comparator's load brought the preamp gain to
   about 7.5 and the systematic offset from 2.4 mV to 0.16 mV.

Integrator and levels
---------------------

VMID op-amp offset of 12 mV
   The mirror-load drains of the op-amp that forces VMID across R1 sat at different voltages
   and its gain was low. Longer devices (pair L 2u, loads L 8u) brought the offset to a few mV.

VSTART offset of 9 to 12 mV
   The load diode of the VSTART amplifier did not run at the output device's current density.
   It is now 48u/1u against 80u/0.5u.

Reset switch of 630 ohm at slow
   A 40u/0.13u PMOS. It is now 160u/0.13u in 16 fingers, about 130 ohm.

V/I follower in triode, output stuck at 1.19 V at fast
   The feedback PMOS of each flipped voltage follower hung off the follower's drain, and its
   Vgs cannot fit every corner there. The follower's drain now folds into an NMOS
   common-gate stage with a 10 uA PMOS load on the feedback gate node, on both sides.

V/I zero-input offset
   The VMID-side sink NMOS was too wide, so its gate sat at 0.26 V and the common-gate stage
   went into triode. It is now 4u/1u.

Reset too slow for the 100 ns window
   The first VSTART buffer had a 50 uA output stage, a 20 uA first stage that slewed, and a
   class-A pull-down of 51 uA, so 0.45 V on Cint took 242 ns to settle to 0.3 mV. The buffer now
   has a 100 uA first stage, a 320u/0.13u output PMOS and a pull-down whose gate follows the
   output through 3 pF, which settles in 77 ns at typical and 120 ns at slow.

VSTART loop with the switch open
   With the reset switch open the VSTART buffer had 9 deg of phase margin. Its Miller
   compensation is now 1.5 pF with 2.5 kOhm of nulling, for 79 to 89 deg open and 53 to 87 deg
   closed.

VMID loop dead at slow
   At ss, 1.08 V and -20 C the follower's gate sat within 0.11 V of the op-amp's tail, the
   output device went into triode and the loop gain stayed below 0 dB. A wider follower with
   a lower Vgs and a wider input pair fixed it.

VSTART rejection of 11 to 14 dB
   The Miller capacitor of the VSTART buffer tied the output PMOS's gate to VSTART, so that
   device turned VDD ripple into current into 45 pF. The buffer now has cascode compensation
   through a common-gate NMOS, 1.5 pF from VDD to the output gate, a 640u/0.3u output device and
   a 40 pF reservoir on VSTART, for 28 to 34 dB. The larger reservoir slows the reset to 124 to
   142 ns. With the old 2.5 kOhm in series with the compensation capacitor, the open-switch
   margin fell to 17 deg; 150 to 300 ohm restored it.

W0 at the slow corner
   With R2 of 7 units W0 was 626 ns at slow in the channel, and the 50 pC width ran into the
   window bound. R2 is now 6 units, so VSTART - VREF is 6/7 of VMID.

Narrow-width effect in mirrors
   A 60u NMOS mirrored from a 4u/2u diode carried twice its ratio. Mirror devices now use
   fingers of the diode's width.

V/I follower loop at full scale
   The VMID-side follower loop had 35 deg of margin at full scale, because its feedback device
   carries the whole signal current and its crossover rose to 270 MHz. XCF2 went from 8u by 8u
   to 14u by 14u, for 73 deg or more.

Width comparator noise
   The first comparator had a first-stage gain of 34 with its pole near 75 MHz, so wideband
   thermal noise gave 131 uV at its input. A 60 uA tail, a 40u/0.5u pair, long low-gm loads and
   a capacitor that puts the first-stage pole near 6 MHz give 39 uV at typical. The pole adds a
   constant 34 ns to every width, and the larger pair kicks VREF by 0.7 to 2.3 mV at the
   decision, which is still open.

Integrator noise
   The integrator gave 0.128 pC of the channel's noise at typical, mostly flicker and thermal
   noise of the follower inputs and the PMOS bias family, and 0.044 pC came from the bias
   current through Idis. The follower inputs are now 80u/1u, the PMOS bias devices have four
   times the area, and every mirror takes its gate through a 2 MOhm, 9.6 pF filter (about
   8 kHz). That gave 0.097 pC for the integrator and 0.020 pC for the bias. Larger inputs
   (240u/2u) slowed the followers below their loop crossing and left 1 deg of margin, and a
   larger output mirror slewed too slowly at full scale (2.7% INL at slow).

Bias filter at power-up
   A 20 us bias filter would leave the mirrors unbiased for the first hits. A switch shorted the
   filter until a slow node tripped, 6 to 11 us after power-up (since replaced, see power-up on
   a supply detector). A first filter resistor made of
   two MOS in triode leaked through its gates at 85 C and moved the filtered node by 15 mV, so
   the resistor is rppd.

Gain and W0
   The first V/I gave 3.4 ns/pC with W0 of 580 ns. The degeneration resistor went from 1 kOhm
   to 850 ohm and R2 from 8 to 7 units.

Ladder mirror of 1:8 (open)
   The diode of the 1:8 mirror (16u/2u) has its noise copied eight times into the ladder and
   gives 0.033 pC of the sampled levels. A 1:4 mirror from 20 uA, both sides degenerated by
   0.15 V of like units, with the copy's gate filtered through 0.42 MOhm and 29 pF to VDD and
   its own power-up bypass on a later detector threshold, took the ladder's share from 0.041
   to 0.012 pC at typical and from 0.039 to 0.011 at slow (noise bench), for 10 uA more. The
   copy's gate leaks 1.4 nA at fast, which moves VSTART - VREF by 0.4 mV through the filter
   resistor, so the noise was bought with capacitance, and 1.8 pF from the gate to VSS kept
   CINT's idle ripple where it was. But its filters were still settling at the first hits after
   the power-up time: the start-up bench read 0.102 pC at slow against 0.1 (0.016 with the 1:8
   ladder, in the same tree), also with the VMID filter back at 20 us. The 1:8 ladder stays
   until the filtered copy settles within the power-up time.

V/I output mirror 1:2
   The output mirror is 1:2 with RG at 405 ohm, so the followers' bias reaches Cint at half
   weight, and the follower inputs are 320u/1u on 40 uA. With RG at 425 ohm, RG loaded each
   follower only while the other still held its end; near 70 MHz the other loop let go, and at
   full scale XMF1's and XMF2's gm lifted the loop gain's peak above 0 dB (-3.8 to -16.5 deg at
   slow and fast, extracted). Larger XCF1 and XCF2 alone restored the margin but left d1 and d2
   slewing on 10 uA loads, with INL of 6 to 7 %, and a class-AB pull-up on d1 and d2 broke into
   a 30 ns relaxation at 50 pC. The folds now carry 30 uA with XMG1 and XMG2 at 16u, and XCF1
   and XCF2 are 32 and 34 um: 50.9 deg or more on every follower loop at every corner
   (stability bench, extracted). At 30 uA in the 8u XMG devices, c1 and c2 fell under the
   sinks' headroom and the gain was 7 % low, which the 16u devices mend. A 1:5 mirror at
   170 ohm relaxed for 75 ns after a 20 pC hit, with s1 and s2 swinging together, and is not
   used. The V/I's share fell from 0.084 to 0.058 pC at typical (noise bench, extracted), for
   80 uA more.


Bias filter capacitor of 40 pF (undone)
   A 40 pF bias filter cut the bias share from 0.018 to 0.012 pC, but it was not charged by the
   end of its power-up bypass, and the discharge ran at half its current at the first hit after
   the power-up time (start-up bench with probes at typical, widths near 800 ns). It went back
   to 10 pF; the filter now has 40 pF behind 100 kOhm with a longer bypass (power-up on a supply
   detector).

Sequencer
---------

HIT cleared by a second DISC
   HIT was coded as ``hit <= ready`` on the DISC edge, so a second DISC during a conversion
   cleared it and cut OUT short. HIT is now only ever set by DISC. The directed test caught it.

X after reset at time zero
   A reset input that starts at 0 gives Icarus no negative edge, so the asynchronous flops
   stayed unknown. The directed test starts RST_N unknown and drives it low at 1 ns.

Icarus and ``$isunknown`` of a concatenation
   Icarus 13 returns 1 for ``$isunknown({a, b})`` with every bit known. The test gathers the
   outputs into one vector wire before it checks them.

TEST and STROBE left unconstrained by a bare max delay
   The first cut of the flow's constraints bounded RST_N, TEST and STROBE with
   ``set_max_delay -from`` alone. OpenSTA starts no path at an input without a clock, so
   check_setup listed the first flops of the TEST and STROBE synchronisers as unconstrained
   endpoints, and the slack left them out. Each asynchronous input now has an input delay of 0
   on clk under the same 10 ns bound, and ``make flow`` fails when check_setup reports anything.

The routed sequencer
   ``make flow`` takes qtc_seq through the kit's OpenROAD flow and times the routed design at
   the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5% derates. DISC and
   BELOW are clocks of their own, because each clocks one flop, and every crossing between them
   and clk is bounded to one period with no hold check. DISC to OUT and RELEASE, and BELOW to
   OUT, get 2 ns, since they add to the time pick-off and to the width. The fillers are placed
   before detailed routing, so the router's markers cover them, and it leaves none. On one
   thread a run takes 147 to 175 CPU seconds and 2.4 to 2.9 minutes.

   ===============  ======  ======  ======================================
   Figure           Slow    Fast    Worst path
   ===============  ======  ======  ======================================
   setup slack, ns  1.003   1.601   HIT to OUT, against the 2 ns bound
   hold slack, ns   0.284   0.119   the STROBE synchroniser's second stage
   ===============  ======  ======  ======================================

The logic bench on the channel model
   The logic bench (``signoff sim signoff/ibaqt.toml logic``, or ``make logic-bench``) compiles
   qtc_seq and the channel model with two testbenches in Icarus from the sources at run time, so
   a fault planted in a copy of the project is what gets simulated. In the channel testbench
   (logic/tests/qtc_channel_test.sv) DISC comes from the model's discriminator and BELOW from its
   Cint and width comparator, at the model's default values (the model bench gives it the block
   benches' values in their place). We work the expected widths out from the defaults (W0
   459.8 ns and 4.03 ns/pC) and hold every conversion to the time table (ibaqt, How it works)
   edge by edge. OUT and RELEASE rise with DISC, one ARM comes 400 to
   410 ns later, and OUT falls on the first BELOW edge after ARM or at the bound, on a clock edge
   840 to 850 ns after DISC. RELEASE falls 20 to 30 ns after OUT, or with OUT at the bound, and
   READY returns 100 ns after RELEASE falls. An ARM, a bound or a reset one cycle off misses
   these limits at every clock phase but the edge itself.

   =====================================================  ======  ===================================
   Case                                                   Checks  Held to
   =====================================================  ======  ===================================
   0.5 to 50 pC, eight charges                            80      the computed width within 0.2 ns
   2 and 50 pC, OUT at 13 phases of the clock             286     that charge's width within 0.02 ns
   DISC forced for 2, 3, 5 and 10 ns at five phases       200     one conversion of W0 each
   DISC in the gate, hits once armed and in the reset     10      one pulse, reading unchanged
   second 5 pC hit, 10 ns before to 10 ns after READY     153     ignored, or clean within 0.05 ns
   STROBE outside and in test mode                        58      in test mode one conversion of W0
   TEST edges while idle and inside a conversion          68      CALEN moves only while idle
   RST_N in the gate, armed, in the reset, in test mode   86      outputs low at once, next hit right
   hit with the clock stopped                             17      see below
   1000 and 200 pC, then 2 pC 1.0 us after each           36      bound, then the 2 pC width
   after the first reset and at the end                   3       outputs low, a RELEASE each pulse
   =====================================================  ======  ===================================

   In the special cases the design does the following, and the bench holds it to that.

   - A second hit whose DISC edge comes 0.01 ns or more before READY, or in READY's own time
     step, is ignored. From 0.01 ns after READY it is taken, and a 5 pC hit then reads 0.021 ns
     (0.005 pC) short, the residue of the 100 ns reset on Cint. HIT takes edges only, so a DISC
     that is still high when READY returns gives no conversion.
   - With the clock stopped, a hit raises OUT and RELEASE and holds them, because only the clock
     can end a conversion. When the clock returns the synchroniser takes the hit up. ARM comes
     400 ns after the first edge, and BELOW, which rose before ARM, cannot end the width, so OUT
     falls at the bound 840 ns after that edge. The next hit reads right.
   - When TEST moves inside a conversion, CALEN follows 30 ns after the reset of Cint ends. In
     idle it follows 50 to 60 ns after the TEST edge. READY returns 490 ns after CALEN changes,
     which is 540 to 550 ns after the TEST edge. The bench holds the 500 ns settle from the TEST
     edge, as design review row 25 puts it. Counted from CALEN, as the overview puts it (ibaqt,
     How it works), the settle is one cycle short.
   - RST_N clears every output in its own time step, and READY is high as soon as RST_N rises,
     so Cint has had only the length of RST_N to reset. In a one-off run (not kept) a 5 pC hit
     5 ns after an RST_N of 10, 20 or 50 ns inside a conversion read 53.5, 19.7 and 1.0 ns
     short. No width of RST_N is specified, and the bench's next hit comes 1 us later.

Reset test
   The reset test (logic/tests/qtc_reset_test.sv) starts RST_N unknown, drives it low at 1 ns and
   high at 201 ns, and samples OUT, RELEASE, ARM and CALEN of qtc_seq and the channel's OUT at
   250 falling clock edges. The samples run through one 10 pC conversion, so that a flop used
   only inside a conversion is seen too. reset_unknown counts the outputs that were ever unknown.
   With the hit flop's clear cut off from RST_N it reads 3 (OUT, RELEASE and the channel's OUT),
   and with bound left out of the reset it reads 2 once the hit comes (local edits, not kept).

Planted sequencer fault and the run
   The planted fault (tests/faults/gate_one_cycle_short.patch) counts the gate one cycle short.
   Every ARM check fails, 86 of 997, while the widths in the model do not move, because the
   front end has come to rest long before ARM. On 6cd3d67 (``signoff sim signoff/ibaqt.toml
   logic --corner typ``, 2026-12-22, other jobs on the machine) the channel testbench made 997
   checks with no failure, reset_unknown was 0 over 250 samples, and the two Icarus runs took
   11.4 CPU seconds.

Channel model
-------------

The real-number model (model/qtc_channel_model.sv) is the channel reduced to its equations, with
qtc_seq as built inside it. The anode and CAL currents drawn out of IN give the LNA's target
output u = Rin A i, where Rin is the input's 50 ohm and A the LNA's gain, and the LNA follows it
with one pole, dx/dt = wp (u - x). The filter is the Sallen-Key's own second-order equation,
y'' + (w0/Q) y' + w0^2 y = w0^2 G x. The V/I puts I = (Gm + Gm2 v) v (1 + kc (Vcint - 0.6 V))
onto Cint, where v is the filter's output and the front end's offset above VMID until ARM and
zero after it, within its clamps. Cint integrates I less the discharge, Idis + g (Vcint -
0.45 V), while released, and the reset pulls it back to VSTART with its time constant. The reset's
charge at the release (the pedestal) is added to Cint when RELEASE rises. DISC follows the LNA
output's crossing of VTH less the LNA's offset, plus the discriminator's offset, after its delay,
and BELOW follows Cint's crossing of VREF after the width comparator's delay, with 1.5 mV of
hysteresis.

While the input moves, and for 20 ns after, the front end is solved by Heun's method on a 0.1 ns
step, and through the filter's tail on a 2 ns step. Once every state is under 1 uV we add the
charge that the filter still holds, (y' + (w0/Q) y)/w0^2 + G x/wp times Gm, to Cint at once and
stop stepping. Cint then follows an exponential, towards the level where the discharge meets the
V/I's rest current while released and towards VSTART in reset, which is solved exactly from
event to event, and the crossing is found from its logarithm. A discharge flat against Cint's
level, the design's nominal and the model's default, makes the released rest a line. A comparator's edge is set back
within its step by linear interpolation. Going from a 0.1 ns step everywhere to 1 and 2 ns in
the tail moved the widths by 0.01 to 0.04 ns.

Every parameter comes from a block bench at the same corner, run by the model bench
(benches/model.py) through signoff's header and netlist in its own folder:

===================================  =======================================================
Parameter                            Block bench and figure
===================================  =======================================================
Rin, A, LNA pole, LNA offset         lna_block: lna_rin_ohm, lna_gain, the gain's fall from
                                     1 to 50 MHz, lna_base_mv
fc, Q, G, filter offset              lpf_block: lpf_fc_mhz, lpf_q, lpf_gain_dc, lpf_offset_mv
discriminator offset and delay       disc_block: offset_mv, and disc_prop_ns, the 2 pC delay
                                     less the input's time to the trip point
Gm, Gm2, kc, clamps, Cint, Idis, g   benches/model/vi.sp: DC sweeps of the V/I with Cint held
                                     at 0.6 and 0.8 V, Cint by AC, Idis at 0.45 V and its slope
                                     from 0.3 to 0.8 V
VSTART, VREF, pedestal, reset,       benches/model/integrator.sp: a release, ARM 410 ns later,
width comparator's delay             the crossing and the reset, on the integrator with
                                     qtc_vref and qtc_wcomp
===================================  =======================================================

The integrator decks take their bias from qtc_bias and the IREF pin's 10 uA with 1 MOhm, as the
channel does. The model bench then runs the transistor channel with hits of 2 and 50 pC
(benches/model/channel.sp, 2.45 us), runs the model on the same hits in Icarus, built from its
sources in the run folder so that a change to the model or to qtc_seq is always what runs, and
prints each width, the model's own transfer curve from 0.5 to 50 pC, and width_err_pct, the
larger of the two differences. It exits non-zero if a deck or the model fails, and writes
nothing outside its run folder. Its row full_scale_window holds the transistor channel's 50 pC
width under the window bound, 840 ns after DISC at the earliest.

In the fresh-clone run on b7fd424 the model agrees within 1.73 %, at the 50 pC width at slow,
and its own INL from 0.5 to 50 pC is 0.13, 0.80 and 0.08 % (the transistors' 0.87, 0.83 and 0.75).
It took 40 to 43 ms of CPU for the 2.45 us record, 1,542 to 1,877 times less than the transistor
channel.

=======  ============  ============  ============  ============  ==========
Corner   2 pC, tran.   2 pC, model   50 pC, tran.  50 pC, model  Difference
=======  ============  ============  ============  ============  ==========
typ      510.51 ns     509.74 ns     724.85 ns     727.14 ns     0.32 %
slow     586.06 ns     584.08 ns     818.34 ns     832.47 ns     1.73 %
fast     479.85 ns     480.59 ns     697.11 ns     703.07 ns     0.86 %
=======  ============  ============  ============  ============  ==========

Model widths 5.7 % long at 50 pC
   The first cut took Idis as a constant. In its model bench run at typical (``signoff sim``
   while building the model, schematic with the extracted integrator) the transistors read
   4.47 ns/pC and the model 4.74. A DC sweep of the held Cint (one-off deck, same run folder)
   showed the net discharge growing with Cint's level, from 26.6 uA at 0.25 V to 33.1 uA at
   0.85 V, because the sinks and the V/I's output mirror have finite output
   resistance, so the charge of a large hit goes out faster than the pedestal's. A transient on
   the V/I alone with Cint held (a one-off deck) showed its pulse Gm within 3 % of the DC slope,
   so the V/I was not the cause. With the discharge's slope (10.4 uS) and Gm's rise with the input
   in the model, the 50 pC width came within 0.4 % in the next run of the bench.

Model 190 times faster only
   The first cut stepped the front end on 0.1 ns everywhere, with automatic functions, and took
   0.43 s of CPU for the 2.45 us record at typical, about 190 times less than the transistor
   channel. Icarus spends about 30 us on each such step. Static functions, coefficients worked
   out once, and a 2 ns step through the filter's tail brought the record to 41 to 69 ms, with
   the widths 0.04 ns or less from those of the fine step.

Model W0 6 ns short
   The block decks first fed their blocks 10 uA from ideal sources. In the channel the bias comes
   through qtc_bias from the IREF pin, whose 1 MOhm takes 0.47 uA of the bench's 10 uA, and the
   discharge was 1 % lower than in the decks. The integrator decks now take their bias from
   qtc_bias behind the same pin network.

V/I deck of 126 s
   With four copies of the extracted integrator in one deck, the release transient took 124 s at
   typical against 19 s for one copy. The transient now runs on one copy
   (benches/model/integrator.sp) and the DC and AC points on the others (benches/model/vi.sp).
   That deck still took 92 s at slow, because Cint's copy for the AC point floated at DC and
   every analysis found its operating point only by gmin stepping. A 10 H inductor to 0.45 V now
   holds it at mid-range (63 Mohm at 1 MHz against Cint's 3.6 kOhm), and the deck takes 36 s.
   Cint then reads 0.3 to 0.4 % lower than at the floating point, and the model's 50 pC width at
   slow moved by 0.2 ns.

Logic bench failing after the discharge's slope went in
   The logic bench works its expected widths out from the model's defaults with a flat
   discharge. For a while the model's default slope was 10 uS, and in the fresh-clone run on
   ff5b329 the bench failed 34 checks, every width 2.5 ns or more off its line. The default is
   flat again, with the rest solved as a line, and the model bench passes the measured slope.

ngspice's notes inside printed figures
   At slow a "Starting dynamic gmin stepping" note on stderr landed in the middle of a printed
   line and the figure was lost. The command benches now keep stderr in a file of its own and
   read figures from stdout alone.

What the model leaves out
   The front end's charge gain falls from 2 to 50 pC: 123.8 to 121.7 ohm at typical and 135.0 to
   131.5 ohm at slow (one-off decks of the LNA with the filter, not kept). The LNA's DC transfer
   is flat to 3.4 mA at slow, so the loss is dynamic, while the LNA slews and the input is no
   longer a virtual ground. The model has no such term, and reads the 50 pC width up to 1.8 %
   long at slow (1.73 % in the fresh-clone run on b7fd424). Gm's fall with Cint's level is in the model, but the V/I's output current does
   not otherwise follow XMF1 out of saturation at slow.

Planted circuit fault
   tests/faults/bias_integrator_mirror.patch draws the integrator's bias mirror in qtc_bias 7 um
   wide for 8. The model bench's V/I deck reads a discharge of 25.1, 25.4 and 20.7 uA at typical,
   slow and fast (29.0, 28.7 and 25.5 uA unfaulted), and the 50 pC width of the transistor
   channel reaches the window bound (840.05, 849.61 and 849.43 ns, ``signoff sim`` of the model
   bench on a patched copy of c83dbc8, 2026-12-22), so full_scale_window fails at every corner.
   The integrator deck's release lasts 1.1 us, so that it measures a W0 up to the bound.
   Until c83dbc8 the mirror was drawn 6 um wide. After the 1:2 output mirror of the V/I went
   in, that fault took the discharge at fast to 15.3 uA (a 40 % loss for a quarter less bias,
   more than in proportion; the cause was not traced), every width from 0.5 to 50 pC sat within
   17 ns of the bound, the model's own transfer curve no longer grew with charge, and the bench
   exited with that error, so the fresh-clone run on c83dbc8 had no value at fast and the fault
   check failed. The bench is right to refuse a curve that does not grow; the planted fault is
   now the smaller one, which the channel still converts at every corner.
   The first candidate drew qtc_vref's 1:8 copy into the VSTART ladder with 40 fingers for 32.
   VSTART - VREF grew by a fifth, but the gain fell with Cint's higher level, and the model's
   50 pC width stayed 30 ns inside the bound at typical (``signoff sim`` on a patched copy), so
   it caught nothing and was dropped.

Records on the model
   The long records are make targets outside CI (``make model-runs model-rate model-resolution
   model-temperature model-supply``), and measure/records.py reads them. Each takes the model's
   settings from a model bench run, so the records follow the block benches at that point.
   The figures below are from 156fb15 at typical process.

   - Hit rate: 4,000 hits with Poisson arrivals at a 1 MHz mean, each of 0.5, 2, 10 or 50 pC at
     random (seed 20261221), took 66 s of CPU. 58 % were converted. 41 % of those had no other
     hit in the microsecond before them or before their ARM, and read within 0.018 pC of the same
     charge alone (0.009 pC rms). The rest read 18.6 pC rms off, because a hit inside the gate
     adds its charge.
   - Temperature, 1.2 V: the pedestal grows by 0.30 ns/C on the model and on the transistor
     channel alike (488.4 to 520.4 ns from -20 to 85 C on the model), and the gain by 0.026 %/C
     (0.024 %/C on transistors). The model agreed within 0.32 to 0.57 % at every temperature.
   - Supply, 27 C: the pedestal falls by 90 ns/V on the model and 93 ns/V on transistors, and
     the gain by 22 and 14 %/V. We looked at the model's parameters at 1.08, 1.2 and 1.32 V for
     the cause: VSTART - VREF moves by 0.9 mV in all (0.3 %), while the net discharge grows from
     28.61 to 29.86 uA (4.3 %, 18 %/V), which is the whole of the pedestal's 21.5 ns. The
     discharge takes its bias from qtc_bias, whose PMOS output and the IREF pin's 1 MOhm both
     follow VDD. The tester must therefore calibrate at the operating supply; 10 mV of DC supply
     is 0.21 pC on the pedestal. The gain's fall is smaller on transistors than on the model,
     since the model leaves out the front end's compression, which grows at low supply.
   - Resolution: 2,000 lone hits at 0.5, 2 and 50 pC, read through the model's own line with the
     noise bench's 0.113 pC rms at typical added as seeded Gaussian samples, give means of 0.457,
     1.984 and 49.945 pC and a sigma of 0.112 to 0.114 pC.

Channel and benches
-------------------

Channel fired for ever at reset
   With the first LNA the discriminator's output was high at the operating point, because the
   LNA's systematic offset put its output above VTH. The LNA was fixed (above), and the func
   bench now fails if a hit gives no pulse.

Supply ringing and run time
   The bare channel on a 1 nH bond wire rang by 4 mVpp on every clock edge, and a kit buffer on
   the clock pin made each edge a supply transient. A 1.3 us run took 411 s. The channel now has
   about 200 pF of MOS decoupling (qtc_decap), and the clock pin feeds the sequencer's bridge
   with a gate's load, which brought the run to about 60 s per simulated us. The remaining cost
   is about nine time points in every clock period.

Second pass of the pileup bench
   The ready-time hit was first placed by a second transient after ``alterparam`` and ``reset``,
   but ``reset`` leaves the Icarus co-simulation with no ports. The bench now starts that pulse
   from the circuit itself: a delayed copy of ARM's fall triggers a pulse source 110 ns later.

Timestep too small in the VSTART pull-down bias
   The pileup bench stopped at typical with "timestep too small" at an inner node of the
   200 kOhm bias resistor of the VSTART pull-down, split in four rppd bodies, when the reset
   after a 50 pC hit kicked the pull-down gate through its 3 pF. Trapezoidal integration only
   moved the failure to the next reset. One 384 um body of the same resistance runs through.

Offset bench ramp
   The ramp started with IN at VMID, so 6 of 50 mismatch samples were already tripped at rest
   and gave no figure. It now starts 2 mV above VMID.

Operating point of psrr and calisol (open)
   In the CI run of 2026-12-20, signoff noted that the operating points of the psrr and calisol
   benches converged only through ngspice's transient fallback, so a node may start unsettled.
   Both benches give the channel 0.5 us before the first hit. The cause has not been traced.

STROBE pedestal in the ladder bench
   The ladder bench now reads the pedestal from a STROBE conversion ahead of the CAL steps. The
   sequencer drops a STROBE edge that comes before it is ready, so the edge waits for the end of
   the 500 ns settle after CALEN has followed TEST (ready at about 0.85 us, edge at 0.9 us). A
   STROBE conversion raises OUT on a clock edge and skips the hit synchroniser, so ARM comes
   390 ns after OUT rises, against 400 to 410 ns for a hit. W0 does not depend on that edge, and
   at typical the pedestal (501.21 ns) lies 0.10 ns under the ladder's intercept, 0.022 pC
   through the gain. OUT falls at 1.43 us and the channel is ready about 1.56 us, so the first
   step moved from 1.0 to 1.7 us, which also leaves room for a W0 up to about 630 ns. We ended
   the record 0.15 us after the last step starts back up, where 0.45 us had followed it, so the
   record grew only from 11.0 to 11.4 us (364 CPU seconds at typical on one core, ``signoff
   sim``, schematic with the extracted integrator, 2026-12-21). nonlin_pct read 0.049 % against
   0.034 % in the fresh-clone run on c4383a3, a change of 0.0012 pC at the worst step.

Active reset
------------

The series PMOS reset switch is gone. At ss, 1.08 V and -20 C it passed VSTART (0.58 V) with
its gate at VSS, below its threshold, so idle Cint sat 16 mV low and was still 96 mV low 1.0 us
after a 50 pC hit. A reset amplifier inside qtc_integrator now drives Cint itself. Its NMOS pair
compares CINT with VSTART, its PMOS diode loads have a cross-coupled pair at 5/8 of their size,
and its cascoded outputs at four times the diodes drive CINT. RELEASE takes the cascode gates
to the rails, so neither the gate lines nor the input stage see the RELEASE edge. VSTART is now
a bare ladder node in qtc_vref, and the VSTART buffer with its 40 pF reservoir is gone. The
figures below are from reset_block and the stability bench on the schematic.

Starved diode loads
   Loads with a fixed current in parallel, to let the outputs idle low, left the channel's
   operating point unsolvable. They were dropped.

Slew boost in the tail
   A tail that grew with the pair's imbalance crushed the tail node to 0.07 to 0.15 V and gave
   only 40 to 85 uA. Fed into the PMOS diode instead, with the cross-coupled loads, the amplifier
   latched with CINT at 1.19 V at the operating point. The boost now drives an output PMOS of
   its own from a separate diode, and a 5 uA keeper turns it off in a few ns, where it first
   trailed for 100 ns in weak inversion and left 0.83 mV after an overload at slow.

Output gm of 2 mS
   With plain diode loads the amplifier gave 513 ohm at CINT. The cross-coupled pair raised
   its gm to 4.1 mS (245 ohm).

Output PMOS in triode
   At slow the output PMOS sourced only 230 to 310 uA at its peak, because the cascode left it
   too little Vsd. The output is now 64 um wide under a lower cascode bias.

VSTART kicked at the end of the reset
   The pair's gate capacitance kicked VSTART by 0.54 mV as it rebalanced. The VSTART capacitor
   was doubled to 7.4 pF, which left 0.06 mV at slow in the amplifier's own bench.

VSTART kicked by the pair in the channel
   With the V/I input gate and VSTART as a bare node of a 60 kOhm ladder, reset_block at slow
   (schematic, integrator extracted) showed VSTART 1.5 mV high while the pair sat steered
   towards CINT early in a conversion, 1 mV low at the start of the reset and still 0.37 mV low
   at its end, recovering with 0.44 us. Cint followed VSTART and ended 0.33 mV short after a
   50 pC hit and 0.22 mV after an overload (0.129 pC of pileup and 0.15 to 0.16 pC at the ready
   time). The ladder now runs on eight times the VMID/R1 current through units of eight in
   parallel (7.5 kOhm at VSTART) and XCT is 29 pF. Three variants at slow: 7.5 kOhm with 7.4 pF
   left Cint 0.14 mV high, with 15 pF 0.055 mV, with 29 pF 0.015 mV (0.094 mV after an
   overload). With 29 pF, 0.004 mV at typical and 0.12 mV at fast (overload 0.08 and 0.21 mV).
   The ladder costs 70 uA more. pileup then read 0.018, 0.053 and 0.005 pC and pileup_ready
   0.019, 0.071 and 0.053 pC at typical, slow and fast (signoff sim, schematic with the
   extracted integrator, 2026-12-21).

VSTART - VREF followed VDD
   With the op-amp driving both mirror gates, VSTART - VREF moved 0.014 to 0.019 mV for each mV
   of VDD. Both sides of the VMID mirror are now cascoded from a VDD-referred bias, which gives
   0.003 to 0.005 mV per mV in qtc_vref, and 0.005 to 0.008 mV per mV for CINT's idle level
   minus VREF with the amplifier's offset included.

Power-up time
   The bias-filter bypass ended 6 to 11 us after power-up. A smaller timing capacitor (18u by
   18u) and a narrower switch end it 2.1, 2.5 and 3.3 us after a 1 us ramp at fast, typical and
   slow, and the power-up time was stated as 4 us from the end of the ramp. The first 2 pC hit
   then read 0.149 pC (typical) and 0.375 pC (slow) off the last. Most of that came from the
   60 kOhm VSTART ladder and its kicks. With the stiffer ladder the start-up bench (signoff
   sim, schematic with the extracted integrator) gave 0.029, 0.022 and 0.186 pC at typical,
   slow and fast. A probe at fast showed nbf 0.48 mV below IBN at the first hit and 0.67 mV at
   the last, 2.4 us later. The mirrors' gate leakage, near 1 nA at ff and 85 C, sets nbf below
   IBN by that current times the 2 MOhm filter resistor, and nbf drifts there with the
   filter's 20 us once the bypass opens.

Bias filter of 500 kOhm and 40 pF (undone)
   The filter kept its 20 us with a quarter of the resistance, so that the leakage would set a
   quarter of the offset. With the same timing capacitor the bypass then opened at fast while
   IBN was still charging the 40 pF from its 10 uA, nbf was left 58 mV low, and the first 2 pC
   hit read 6.26 pC off. With timing capacitors of 22u by 22u (bypass to 3 to 5 us after the
   ramp, power-up time 5 us) the start-up bench still read 1.35, 1.36 and 1.99 pC off at
   typical, slow and fast. A probe at typical showed why: IBN settles on the 40 pF with about
   0.55 us once its diode takes over, and it was 9 mV short when the bypass opened at 3.3 us.
   The filter is back at 2 MOhm and 10 pF, with the 18u timing capacitors and the 4 us
   power-up time. Faster charging at power-up (a second, larger diode with its own current
   while the bypass is closed) would let the larger filter work, and is not built. With the
   VMID filter in place the sign-off run of 2026-12-21 in a fresh clone gave 0.025, 0.016 and
   0.175 pC at typical, slow and fast, and the start-up row stayed open at fast with 0.175 pC
   as its best figure after four attempts.

   After the noise changes (the LNA's 100 ohm network and the V/I's 1:2 mirror) the fresh-clone
   runs on c83dbc8 and d8029b4 gave 0.083, 0.016 and 0.323 pC at typical, slow and fast, and the
   supply ramp now starts one conversion of its own at every corner (false_hits = 1, against 0
   before). A probe deck at fast (not committed) showed that conversion from 1.65 to 2.20 us,
   well before the first hit at 5.1 us, and nbf still falling, 0.31 mV between the first and the
   last 2 pC hit, with the last width 1.5 ns longer; VSTART - VREF moved 0.06 mV and the supply
   pin stayed within 0.01 mV. The cause was the bias filter's drift as before, larger then.

Power-up on a supply detector
   The bypass of both filters ended on a timer that a 0.15/40 um PMOS charged from VDD's first
   rise, whatever level VDD had reached, and the start-up bench compared its first hit with a
   later one on the same settling curve. Read against the settled channel (the same corner's 2
   pC hit on a run started from its operating point, ``startup`` bench on 945729f, schematic
   with the extracted integrator, power-up time 4 us), the first 2 pC hit read 0.765, 0.088 and
   3.31 pC low at typical, slow and fast after a 1 us ramp; after a 20 us ramp it read 53.5,
   53.2 and 52.0 pC high, since the bypass ended with VDD near 0.6 V; after VDD had been at 0 V
   for 2 us it read 19.9, 14.8 and 33.7 pC high, since the timer's node kept about 0.6 V
   through the drop and the bypass did not act again.

   Probe decks (schematic with the extracted integrator, 2026-12-23, not committed) of the ramp
   without the sequencer, of one mirror unit and of the operating point showed three parts. The
   mirrors' gates on nbf (40 units of 2u/4u) draw 11 pA a unit at typical and 62 pA at ff and
   85 C, so at rest nbf sat 0.92 mV (typical) and 3.83 mV (fast) below IBN across the 2 MOhm
   filter resistor, and after the bypass nbf went there with 20 us; a width moves about 1 % for
   each mV of nbf. The unpowered channel draws 39 uA (typical) to 95 uA (fast) out of VMID
   through the termination and the LNA's feedback network, so the bench's pin (10 ohm, 1 uF)
   sat 0.39 to 0.95 mV low and came back with its own 10 us after the supply rose, which moves
   VSTART - VREF through the ladder. And the switch of the VMID filter, 2u/0.13u, left 0.1 mV
   on the 10 pF filter at turn-off.

   The bias filter is now 100 kOhm and 40 pF. The noise bench at typical (``signoff sim
   --schematic``, 2026-12-23) gave 0.0898 pC with 2 MOhm and 10 pF, 0.0905 with 100 kOhm and 40
   pF, 0.0910 with 200 kOhm and 20 pF, 0.0914 with 500 kOhm and 10 pF, and 0.0956 with no
   filter. The leakage offset at fast is 0.20 mV and settles with about 4 us. A supply detector
   (a PMOS diode and a divider of 0.86 into a 1u/1u NMOS against a 0.5u/8u PMOS pull-up) holds
   two timers at zero while VDD is below 0.96 V at slow, 0.74 V at typical and 0.40 V at fast
   (a DC sweep in a probe deck). A first cut with the divider straight from VDD and a stronger
   NMOS never held them in DC at any corner: the NMOS outran the pull-up at every supply, and
   only the timers' bias current, which needs the bias chain up, kept them from running early.
   A 73 fF capacitor from VDD onto the detector's output clears the timers when the supply
   returns within 0.1 us. The timers (90 nA from pbias into 1.2 and 3.3 pF) end the bias
   filter's bypass 8 to 10 us and the VMID filter's 19 to 22 us after the level is reached, and
   qtc_vref takes the second as PWRUP, so there is one detector in the channel. After VDD had
   been at 0 V for 2 us and came back in 1 us, both timers ran their full length again. The
   VMID switch is 0.5u/0.13u. With the power-up time at 25 us the first 2 pC hit reads 0.021,
   0.002 and 0.042 pC off the settled channel's at typical, slow and fast after a 1 us ramp,
   0.008, 0.001 and 0.013 pC after a 20 us ramp, and 0.010, 0.001 and 0.019 pC after the 2 us
   dropout (startup bench, fresh-clone sign-off run on f836d5f). The benches hold RST_N low and
   the clock stopped until 0.5 us before the first hit, so a conversion that the supply might
   start is not in them.

   The first fresh-clone run of the change (b2e78f0) failed three rows at fast that had held:
   the CAL step (0.0507 pC), the clock phase (0.0602 pC) and the TEST edge (0.0588 pC). Each 2
   pC hit read about 0.1 ns longer than the one 1 us before it. The extracted IBN spine ran
   between VSTART and RELEASE and beside CINT, with 21 to 22 fF to each, so CINT's ramp drew
   about 16 nA out of IBN for the whole width and the 4 us filter carried 20 uV of it onto nbf
   at every hit, where the 20 us filter had let a fifth through. IBN's spine now lies between
   VSS spines, and a VSS spine parts VSTART from RELEASE: the couplings are 0.34 fF to CINT and
   7.7 fF from VSTART to RELEASE, and the three rows read 0.0148, 0.0405 and 0.0209 pC at fast
   (``signoff sim``, extracted integrator, 2026-12-23). The layout script had also put the
   detector's and timers' devices into the reset amplifier's rows, which moved its devices and
   wires, and the margin of the reset loop with its slew boost fell to -14.03, -2.27 and -19.83
   deg at typical, slow and fast (fresh-clone run on 64f8570); in the bias rows, where the old
   timer was, it is -16.92 deg at fast again (fresh-clone run on f836d5f).

   Rows that read later 2 pC hits against a first one moved. Each conversion leaves about 8 uV
   on nbf through the discharge devices' gate-drain capacitance (probe decks at fast, schematic
   and extracted), which the 4 us filter gathers over the next hits where the 20 us filter had
   spread it out, so later hits read a little shorter. In the fresh-clone run on f836d5f the
   supply-rejection figure is 0.056, 0.090 and 0.051 pC at typical, slow and fast (0.045, 0.077
   and 0.037 on d8029b4), the CAL step 0.013 to 0.016 pC (0.004 to 0.008) and the TEST edge
   0.018 to 0.019 pC (0.004 to 0.011), and every row still holds. Under the ripple alone the
   idle levels of nbf, VSTART - VREF and CINT moved by 2 uV or less and the detector stayed
   clear (probe deck at slow, extracted, not committed).

   The change has costs. With the mirrors' ratio no longer pulled down by the leakage, W0 at
   fast is 17.6 ns shorter (the settled 2 pC width 491.4 ns against 509.0), which narrows the
   lower edge of the window under mismatch (signoff/pending). The integrator's bounding box
   grew from 106,120 to 217,546 um2, mostly for the 40 pF capacitor in the passives row, and
   the detector draws about 3 uA.

Overload and the VMID pin
   After a hit of ten times full scale, a 2 pC hit 1.0 us later read 0.203 and 0.214 pC off at
   typical and slow with the first active reset, and 0.124 and 0.161 pC with the stiffer
   ladder. A probe at typical showed Cint back on VSTART within 0.01 mV, but VMID 0.42 mV low:
   the termination takes three quarters of the hit's charge out of the VMID pin, whose 10 ohm
   and 1 uF give it back with 10 us, and W0 follows VMID through the ladder. The overload bench
   now probes at 1, 4 and 8 us and prints the time by which a 2 pC hit is back within 0.1 pC
   (2.7 us at typical, 3.5 us at slow with the stiffer ladder, signoff sim on the schematic with
   the extracted integrator). qtc_vref now takes VMID through
   2 MOhm and 10 pF (20 us) before R1, with a power-up bypass of its own, so a sag of the pin
   passes to W0 only in part. The V/I still takes VMID directly, where a move of VMID cancels.
   The 2 pC hit at 1.0 us then reads 0.034, 0.066 and 0.002 pC off at typical, slow and fast
   (sign-off run of 2026-12-21 in a fresh clone, schematic with the extracted integrator), so
   the bench finds it recovered at its first probe. These probes now run outside CI in ``make overload-recovery``,
   which gave 0.034, 0.067 and 0.005 pC at its first probe and recovery_us = 1 at every corner
   with the new clock source (2026-12-21, on 05bcbb8, before XCF1 went to 14 um). In CI the pileup bench reads a 2 pC hit 1.0 us after
   such a hit, there after a late 50 pC hit and against the 2 to 50 pC gain: 0.050, 0.084 and
   0.011 pC.

W0 at the lower edge
   With the V/I's zero-input current no longer steered, W0 fell to 444 ns at typical, so a
   0.5 pC hit crossed VREF within the comparator's 34 ns of ARM. R2 went from 6 to 7 units for
   VSTART - VREF = VMID. Adding the unit at the top raised VSTART to 0.64 V, where at slow the
   reset was left 0.32 mV short and CINT's idle ripple doubled. R3 lost a unit instead, so
   VSTART stays near 0.6 V and VREF is 0.25 V.

W0 at the upper edge at slow
   With R2/R1 = 1 the sign-off run of 2026-12-21 in a fresh clone (schematic with the
   extracted integrator) gave W0 of 527 ns at typical and 605 ns at slow, and the 50 pC width at
   slow reached 848 ns, 2 ns inside the window bound at 850 ns. W0 at fast was 498 ns, 54 ns
   above ARM plus the width comparator's delay. R2 is now 6 2/3 units (its last unit is a unit
   of 12 in parallel) and R3 5 1/3 units, so VSTART - VREF = 0.952 VMID with VSTART unchanged.
   The func bench (signoff sim, schematic with the extracted integrator) then gives a 2 pC
   width of 480 ns at fast and a 50 pC width of 819 ns at slow, about 30 ns inside each edge.

Co-simulation stopped at fast
   With the active reset in place every channel bench at fast stopped on "time reversal in
   Icarus Shim VPI" about 0.5 us after the first reset started, both on the schematic and with
   the extracted integrator, with or without node shunts. The analog solver rejects a step just
   after a logic event that the co-simulation has already taken. A co-simulation output delay
   of 100 ps in place of 10 ps runs the same 3 us record at fast with no such stop. The logic
   outputs reach the channel 90 ps later, which moves both edges of OUT alike.

Noise and power
---------------

The noise row asks for 0.05 pC at typical and slow with the power at most 4 mW in the same run.
Three attempts in the partition that the plan gives were made, each measured with the noise
bench (each block's share), the block benches and the stability bench.

1. Each block alone (schematic and extracted integrator, typical). The ladder's mirror at 1:4
   with degeneration and a filtered copy gate took the ladder from 0.041 to 0.012 pC, but
   broke the start-up row at slow (above). The V/I's
   output mirror at 1:2 with RG at 425 ohm and 320u/1u follower inputs took the V/I from 0.084
   to 0.049 pC, but its full-scale follower loops had -4 to -17 deg. The LNA's 100 ohm network
   alone took the LNA from 0.046 to 0.035 pC, but lost the match at 100 MHz, 1 dB of supply
   rejection at slow and the drive at 50 pC. A class-AB filter buffer freed 110 uA but lost
   5 to 10 dB of supply rejection. Each of these is a note above.
2. The same partition with the failures mended: the V/I's follower folds on 30 uA with larger
   compensation (0.058 pC, 50.9 deg or more), and the LNA's branch of 150 ohm and 80 pF from IN
   to VMID (0.035 pC, every LNA row kept). The filter buffer stayed as it was.
3. Both, with the 1:4 ladder and with the offset correction of finding 34 in the channel:
   0.0838 pC at typical and 0.0695 at slow (sign-off run on 66c4b4b), the correction's held
   level adding 0.013 pC; without the correction 0.0807 and 0.0667 (sign-off run on 300c05b).
   The correction and the ladder are left out, which gave 0.0899 pC at typical and 0.0762 at
   slow (noise bench on 300c05b with the 1:8 ladder). With the bias filter of the power-up
   change the sign-off run on f836d5f gives 0.0906 and 0.0769 (the table below).

What is left, at typical: the V/I's own devices, the ladder, the LNA and the discharge. The follower inputs
put 15 pA/rtHz each onto Cint at 10 kHz, and the 1:2 mirror's followers carry more current than
the power budget leaves for a 1:4 mirror, which at 1:5 relaxed after a hit. The LNA's
amplifier reaches IN through 0.018 S and the termination's resistors are the floor of the 50
ohm input. The bias filter's resistor XRF is the largest single line at 10 kHz and its capacitor
could not grow within the power-up time. 0.05 pC would need each of the V/I and the LNA near
0.025 pC, which is a larger Gm with Cint and Idis scaled alike (more current) or a front end
with a lower noise floor than the 50 ohm termination allows at this power. The row stands open.

Each block's share of the noise and its current, before (ab98ba3) and as it now stands. The
shares are .noise estimates from the noise bench with the integrator extracted, in the sign-off
runs of ab98ba3 and f836d5f. The currents are each block's VDD pin at rest (reset on, no signal),
from the supplies record (``make supplies``, schematic) at typical, made before the power-up
detector went in (it adds about 3 uA). qtc_decap's MOS capacitors draw 38 uA of gate leakage at
typical and 358 uA at fast.

   ===============================  ===============  ===============  ===============
   Block                            Share typ, pC    Share slow, pC   Current typ, uA
   ===============================  ===============  ===============  ===============
   qtc_integrator, V/I              0.0839 / 0.0574  0.0696 / 0.0461  314 / 394
   qtc_integrator, discharge        0.0200 / 0.0155  0.0171 / 0.0134  (with the V/I)
   qtc_integrator, reset (sampled)  0.0185 / 0.0184  0.0164 / 0.0161  (with the V/I)
   qtc_lna                          0.0455 / 0.0346  0.0396 / 0.0301  1477 / 1477
   qtc_lpf                          0.0252 / 0.0250  0.0219 / 0.0216  617 / 617
   qtc_vref, ladder (sampled)       0.0413 / 0.0412  0.0390 / 0.0383  123 / 123
   qtc_bias                         0.0184 / 0.0260  0.0148 / 0.0206  69 / 69
   qtc_wcomp                        0.0114 / 0.0113  0.0093 / 0.0091  73 / 73
   qtc_disc                                                           270 / 270
   qtc_decap                                                          38 / 38
   channel                          0.1125 / 0.0906  0.0963 / 0.0769  2982 / 3061
   ===============================  ===============  ===============  ===============

Currents into Cint of the integrator's devices and its bias, from the noise bench's device
terms (``python3 -m measure.noiselines`` on a schematic noise run at typical), in pA/rtHz at
10 kHz and 1 MHz for the whole group of like devices, before (ab98ba3) and after:

   =============  =========  =======  ===========  ===========
   Device         Block      Units    Before       After
   =============  =========  =======  ===========  ===========
   XMI1           vi         1        30.2 / 9.23  15.3 / 5.82
   XMI2           vi         1        30.1 / 9.31  15.3 / 5.94
   XRF            discharge  1        26.2 / 0.32  25.8 / 0.28
   XMS1           vi         6 -> 14  23.0 / 7.57  15.3 / 5.20
   XMS2           vi         6 -> 14  17.1 / 5.85  11.2 / 4.00
   XMU1           vi         1 -> 3   14.5 / 6.54  11.7 / 5.21
   XMU2           vi         1 -> 3   11.8 / 5.32  9.5 / 4.24
   XMO            vi         2        11.6 / 2.83  11.6 / 2.84
   qtc_bias XMN1  bias       1        11.5 / 0.13  11.3 / 0.07
   XMF1           vi         2 -> 4   11.5 / 2.79  8.0 / 1.94
   qtc_bias XMN0  bias       1        11.0 / 0.12  10.9 / 0.06
   qtc_bias XMP4  bias       1        10.1 / 0.03  9.9 / 0.03
   qtc_bias XMP0  bias       1        9.9 / 0.16   9.7 / 0.08
   XMG2           vi         1        7.4 / 1.07   8.1 / 1.07
   XMG1           vi         1        5.9 / 0.91   6.8 / 0.95
   XMN0           discharge  2        6.2 / 0.03   6.1 / 0.01
   XMD1-6         discharge  6        5.9 / 1.81   5.9 / 1.81
   XMN1           vi         2        4.4 / 1.32   5.8 / 1.57
   XMP0           vi         1        3.8 / 1.73   5.1 / 2.06
   XMQ            discharge  4        4.9 / 1.48   4.9 / 1.48
   XRG            vi         1        4.2 / 4.15   2.9 / 2.84
   XMB            vi         2        1.2 / 0.49   1.3 / 0.69
   XSIN           vi         1        1.2 / 1.19   1.2 / 1.18
   all of them                        68.1 / 19.5  51.4 / 13.9
   =============  =========  =======  ===========  ===========

Offset correction (not in the channel)
--------------------------------------

An offset correction, qtc_trim (its netlist is in commit 66c4b4b), was built to hold the
filter's output at VMID while the channel is idle, so that ARM, which ties the V/I's input to
VMID on a clock edge, switches no current onto Cint. It is not in the channel, because with it
three rows that were met fail (below). A two-stage amplifier compares the filter's output (SENSE) with VMID and integrates the difference on a 40 pF Miller
capacitor. Its output (HOLD) sets a degenerated NMOS whose current, mirrored into the filter's
second node (TRIM) against a 4 uA resistor sink, moves the filter's output by up to 4 mV
through the filter's 1 kOhm. The correction is in the front end, so it leaves the V/I together
with the offset that it cancels when ARM switches the V/I's input. While RELEASE is high, gates
open both of the amplifier's inputs and it runs on levels held on 10 pF each, so the hit never
reaches it and nothing in the loop switches but those gates. The loop settles with about 10 us
while tracking. Until a power-up detector has charged, it is first held at its resting levels
(the front end swings by 0.1 V as it comes up) and then runs on 0.07 pF of Miller capacitance
with the other 40 pF hanging from a copy of the first stage's output level, about 30 times
faster on the same pair, and the input resistor is bypassed. Figures are from the schematic.

Single stage with a gain of 160
   The first integrator was one stage onto 40 pF to VSS. HOLD's own swing appeared as offset at
   SENSE, 0.4 to 0.5 mV for a 0.1 V move of HOLD. A common source with the capacitor as its
   Miller capacitor now follows the pair, and the first stage's output rests at the level of
   its mirror's diode (operating point, 2 uV of systematic offset at typical).

Fast tail at power-up
   A tail four times as large sped the loop up at power-up, but its step when it switched off
   reached SENSE's held level through the pair's gate capacitance (10 mV) and the mirror's loads
   left saturation at the larger current. The fast mode now splits the Miller capacitor instead,
   so the pair, its loads and its offset are the same in both modes.

Wound up at power-up
   The front end's output swings by 0.1 to 0.2 V while the supply comes up, and the fast loop
   wound HOLD against a rail. It took microseconds to recover, and the first hit after the
   power-up time read 0.39 pC off (startup bench at typical). HOLD and the first stage's output
   are now held at their resting levels until the power-up detector passes about 0.35 V.

Held level took a gate's charge
   With only SENSE held, the gate's charge moved the held level by 30 uV while VMID stayed
   where it was, and the amplifier integrated that through every conversion. The 2 pC readings
   at four clock phases spread by 0.077 pC at typical (func bench). VMID is now held through a
   copy of the gate, so the charge lands on both inputs alike.

Held level took the filter's rising edge
   RELEASE opens the gates some 8 ns after the hit starts, when the filter's output has already
   risen by up to 0.9 mV at 2 pC, and the held levels were 44 uV apart for the whole conversion
   (one-off deck with the channel's func bench). 50 kOhm ahead of SENSE's held level keeps that
   edge out. The clock-phase spread fell from 0.035 to 0.009 pC at typical (func bench).

Input resistor noise
   200 kOhm ahead of both held levels (2 us) put their thermal noise inside the loop's band,
   and the held level's noise reached 0.029 pC. SENSE's side alone now has 50 kOhm.

Operating point while released
   A held level touches only a capacitor and an open gate, so an operating point with RELEASE
   high has no value for it, and with the kit's 1 TOhm node shunts the noise bench's operating
   point failed. The noise bench and the stability bench's released copies now set the held
   levels from the tracking operating point through sources, which stand for the charge that
   the capacitors hold.

Bias filter capacitor at power-up
   A 40 pF bias filter in the integrator (for its noise) was not charged by the end of the
   bypass, and the discharge ran at half its current at the first hit after the power-up time
   (startup bench at typical: widths of 800 ns). It is 10 pF again.

Why it is left out
   In the sign-off run on 66c4b4b (in a working tree, schematic with the integrator extracted)
   the correction brought the clock-phase spread to 0.013, 0.012 and 0.036 pC, the 10 pC
   read-back to 0.130, 0.253 and 0.013 pC and the INL to 0.61, 0.93 and 0.52 % at typical, slow
   and fast, and its step at ARM was 0.04 to 0.12 uA with no mismatch (armstep, the three
   corners) and 0.11 uA sigma over five samples at typical. But the correction tracks whenever
   RELEASE is low, so it also tracked the filter's output after a 50 pC hit that came while the
   channel was busy, and after a 500 pC hit: the 2 pC reading after them moved by 0.063, 0.049
   and 0.168 pC (late_dq_pc, against 0.1) and by 0.220, 0.109 and 0.225 pC (overload_dq_pc,
   against 0.1). The correction must also stop tracking while the front end is busy, for
   example for a time after every DISC, which is not built. Its power-up was the other gap.

Power-up at slow
   At slow the conversion that the supply ramp starts ends 2.7 us into the ramp, and the fast
   mode has only some 1.3 us before the detector ends it. What it leaves settles with the loop's
   10 us across the start-up bench's hits: first_hit_err_pc of 0.18 at slow against 0.1, and
   0.29 at fast (startup bench with probes, schematic). A lower correction gain for a 30 us loop
   slowed the fast mode alike (0.31 pC at typical), a slower first stage put the mirror loads
   in weak inversion (held noise 0.029 pC, step 0.16 uA sigma), and a fast mode on a larger
   tail took the loads out of saturation. A fast mode that settles within the power-up time at
   every corner is still to be found. For the same reason the channel is measured without it.

Corners and supply
------------------

Pedestal current followed the clock phase
   2 pC hits at four phases of the clock read 0.277 pC apart at typical (phase bench,
   schematic), because ARM steered the V/I's whole output off Cint, and with it a zero-input
   current of 3.8 uA, at a clock edge 400 to 410 ns after the hit. ARM now opens a series
   switch at the V/I's input and ties the follower's gate to VMID, so only the signal leaves
   Cint and the zero-input current stays on Cint for the whole conversion. The steering pair
   and its dummy load are gone. The spread fell to 0.024 pC at typical, 0.031 at slow and
   0.024 at fast (phase bench, schematic).

V/I zero-input current of 3.8 uA
   The VMID side's common-gate device (XMG2) sat in deep triode with 14 mV across it at every
   corner, because its source was set by two stacked diodes and its drain by XMF2's low gate.
   The two followers then ran at different drain voltages and currents, 3 mV apart. The folding
   bias is now a copy of the common-gate device over 200 mV of rppd, which leaves 0.17 to
   0.21 V across XMG2. The zero-input current fell from 3.8, 3.0 and 5.7 uA to 0.07, -0.8 and
   3.7 uA (typical, slow, fast; an operating point of the integrator with both inputs at VMID).
   What is left at fast comes from the two followers' load devices at different drain voltages.
   Because the current stays on Cint, it lowers the net discharge and moves the gain and W0,
   not the clock-phase figure.

Supply pin above the source
   With 200 pF of bare MOS decoupling the pin rang to 36 mVpp under the 20 mVpp square wave.
   At 1 nF behind 0.41 ohm the pin still saw 21.7 mVpp, because the network passes the square
   wave's fundamental but not its harmonics. qtc_decap is now 1.2 nF behind 1.0 ohm in eight
   sections, and the pin sees 19.9 mVpp at every corner (decap_block, schematic).

DC step in the supply-rejection bench
   The ripple source sat at VDD - 10 mV before its ripple started and at VDD on average during
   it, so the bench read a DC supply step as well as the ripple. A step source now lowers the
   base by half the swing as the ripple starts.

CAL switch closing inside a gate
   CALEN followed TEST at once, so a TEST edge inside a conversion closed the CAL switch there.
   CALEN now moves only while the channel is idle and has stopped taking hits, two cycles after
   the synchroniser last showed no hit, and the CAL shunt holds Ccal's inner plate at VMID. A
   TEST edge 0.3 us into a 2 pC conversion moves its reading by 0.009 pC at typical (testedge
   bench, schematic).

Integrator layout
-----------------

layout/qtc_integrator.py reads the devices, their nets and sizes from the integrator's
schematic and places the kit's PCells in rows, with the nbf mirror family (the V/I's sinks,
the discharge units, the quiescent sinks and the bias diodes) interleaved about its middle with
a dummy at each end, and the output mirror between two dummies. Cint (3 by 3 MIM units) lies
over the transistor rows. Figures are from ``signoff run signoff/qtc_integrator.toml --only
drc,lvs,pex`` and the integrator bench on the extracted netlist.

pSD notches at the guard-ring corners
   Four ptap PCells per ring left 0.3 um gaps in pSD at the corners (pSD.b). One pSD frame now
   covers each ring.

TopMetal1 between Cint units
   The PCell's top plate reaches 0.075 um past a 54 um MIM, so adjacent units were 1.35 um
   apart (TM1.b). The units are now 2 um apart, over one Metal5 sheet. MIM.g caps one MIM at
   5625 um2, which is why Cint is nine units.

Bent filter resistor
   XRF extracted 3890 um long against 3850 um, because the bends count. Its stripes are now
   108.85 um.

Metal3 minimum area
   Spines of single-track nets were 0.09 um2 against 0.144 (M3.d). Spines are at least 0.6 um.

Coupling between the followers
   Adjacent spines coupled d1 to d2 and c1 to c2 by 24 to 34 fF, and CINT to ARM by 21 fF. VSS
   spines and tracks now run beside every follower node and between IN and VMID, and CINT sits
   away from the logic lines, which leaves 2 fF or less.

Small MIM shorted
   The 1.8 um reset-amplifier MIM put both of its tabs on one x and shorted VSTART to its other
   plate (LVS), and its plate overhung the tab (TM1.a). The bottom-plate tab now leaves the side
   of the plate, and a MIM under 4 um wide has its plate covered by the tab.

Integrator bench operating point at slow
   The extracted integrator's operating point did not converge at slow, and ngspice's transient
   start left VMID at 0.23 V, still charging its 1 uF, so W0 fell under ARM and the bench read
   -77%. The bench now sets a 1 Tohm shunt on every node (rshunt), which lets gmin stepping
   converge.

Integrator bench on ideal pulses
   The integrator bench drove the V/I with ideal alpha pulses of 77 mV peak at 50 pC, where the
   filter gives 94 mV at slow and 145 to 170 mV at the low-supply crossings, so the row of the
   drawn integrator was taken on a gentler drive than the channel gives it. The bench now
   drives the V/I through qtc_lna and qtc_lpf from the PMT source (5 pF, 1 nH), with the front
   end on the bias block, the VMID pin's 10 ohm and 1 uF, and the channel's wire loads. Its
   eight hits are 1 us apart with steps of at most 2 ns, about 7,000 timepoints against 29,000
   (against 0.5 ns steps the widths moved by 0.054 ns or less and the INL by 0.002 %). The INL
   rose from 0.20, 0.12 and 0.13 % to 0.79, 0.65 and 0.71 % at typical, slow and fast, and the
   filter output peaks at 106, 99 and 115 mV at 50 pC. The rise is at the top of the range,
   where the width grows by 4.2 to 4.6 ns/pC from 35 to 50 pC against 4.5 to 4.8 below 20 pC,
   and the filter output alone carries 1.8, 2.8 and 1.9 % less area per pC inside the gate at
   50 pC than at 0.5 pC. The bench prints XMF1's drain-source voltage less its saturation
   voltage at that peak, read from a copy of XMF1a held at the extracted d1 and s1 (the
   extracted devices are renumbered; on the schematic the copy reads the same as XMF1a, and a
   unit test keeps its size equal to the schematic's): 126 mV at typical, -41 mV at slow with a
   saturation voltage of 0.22 V, and 319 mV at fast. At slow the IN-side follower leaves
   saturation at full scale, which stands in signoff/pending with the full-scale compression
   (signoff sim and signoff run, extracted integrator, 2026-12-21). With XCF1 at 14 um (loop
   stability, below) the fresh-clone run on c4383a3 gave an INL of 0.83, 0.71 and 0.76 % and
   a headroom of 129, -38 and 324 mV.

Loop stability
--------------

The stability bench (benches/stability.py) measures every loop of the channel as signoff
supplies it, so the integrator is the extracted one. It reads the cells from
``$SIGNOFF_NETLIST`` and the channel from circuits/qtc_channel.spice, moves the device
terminals at each break onto a net of their own, and places a voltage and a current injection
there (Middlebrook's double injection, in one probe). Each loop has its own copy of the channel
with its own pins, so it keeps every load it has in the channel. The loop gain comes from the
two AC runs (1 Hz to 3 GHz, 20 points a decade). Its sign is checked at 1 Hz, and the margin is
180 deg plus its phase at the 0 dB crossing, unwrapped from 1 Hz, the worst crossing where there
are several. The channel at rest is solved once and starts every copy's operating point, which
gmin stepping otherwise takes minutes to find for all copies at once. A run takes about 45 s of
CPU at each corner. The block benches no longer carry loop probes of their own, and ``make
blocks`` runs this bench with them.

=========================  ================================  ==============================================
Loop                       Opened at                         State
=========================  ================================  ==============================================
lna                        the LNA amplifier's output        at rest
lpf                        the filter buffer's output        at rest
vi1, vi2                   the gates of XMF1a/b, of XMF2     at rest
vi1_fs, vi2_fs             the same                          0.74 mA drawn from IN, RELEASE high, Cint held
reset                      the gates of XMRA                 at rest, RELEASE low
reset_100ua to 250ua       the same                          100 to 250 uA drawn from Cint
vmid                       the VMID op-amp's minus input     at rest
reset_xc                   the gates of XMRX                 at rest, gain below 0 dB at every frequency
=========================  ================================  ==============================================

The 0.74 mA puts the filter output 93 mV above VMID at typical, the peak of a 50 pC hit, and 101
and 84 mV at slow and fast, as the LNA's 125 ohm follows the resistors. In that state Cint is held
at its resting level by a source. Left floating, its own pole near 10 kHz and the opened
follower's drain form a mode of the opened loop that the closed one lacks, and the loop gain
circles the origin once near 20 kHz.

Margins in deg with the crossover in MHz, from ``signoff sim signoff/ibaqt.toml stability``
(2026-12-21, schematic with the integrator extracted, XCF1 at 14 um); the fresh-clone run on
c4383a3 gave the same least margins:

====================  ============  ============  ============
Loop                  Typical       Slow          Fast
====================  ============  ============  ============
lna                   76.1 (44.6)   81.2 (38.5)   70.3 (48.6)
lpf                   57.0 (58.1)   59.6 (59.0)   55.3 (53.0)
vi1                   94.9 (21.5)   91.4 (23.0)   98.5 (19.7)
vi2                   110.8 (8.2)   106.4 (8.5)   117.3 (7.3)
vi1_fs                53.8 (67.0)   93.6 (21.7)   52.1 (59.3)
vi2_fs                72.2 (61.5)   74.9 (50.6)   110.9 (23.5)
reset                 69.3 (17.2)   72.0 (14.6)   66.6 (19.2)
vmid                  70.3 (13.4)   72.8 (13.0)   69.0 (13.3)
reset, 100 uA         -0.5 (26.2)   0.2 (21.0)    6.3 (26.9)
reset, 150 uA         -10.6 (31.6)  53.9 (9.2)    -10.5 (33.9)
reset, 200 uA         -11.4 (32.3)  54.2 (13.9)   -15.3 (37.1)
reset, 250 uA         -6.4 (29.2)   57.4 (14.3)   -16.9 (38.5)
reset_xc, gain        -9.5 dB       -9.6 dB       -9.5 dB
====================  ============  ============  ============

The plain deck that this bench replaced gave 55.9, 58.7 and 48.9 deg at typical, slow and fast.
Where the circuit is unchanged the figures agree: at typical the LNA had 76.7 deg against 76.1,
the filter buffer 55.9 against 57.0 and the VMID loop 70.9 against 70.3. It measured the phase
from 1 kHz, which credited what was lost below (under 2 deg in these loops), and its V/I and
reset amplifier were hand copies. With the schematic integrator the new bench gives 72.4 deg
for the reset loop against 74.0, and 57.9 deg for the IN follower at full scale against 59.4.
The VMID-side follower differs most (109.8 and 105.3 deg at rest and at full scale, against
118.6 and 79.6), because the copy still had the folding bias of two stacked diodes. The drawn
integrator costs the reset loop 3 deg and the IN follower at full scale 16 deg.

V/I follower at full scale on the drawn block
   On the extracted integrator the IN-side follower loop had 41.5 deg at typical and 42.8 deg at
   fast with the 50 pC peak on its input, against 57.9 deg on the schematic. The VSS shields
   beside the follower nodes add some 80 fF to the fold node c1, which alone costs 7 deg. XCF1
   went from 11 to 14 um a side, for 53.8, 93.6 and 52.1 deg at typical, slow and fast. At 13 um
   the loop had 49.4 deg, and at 16 um 66.6 deg with the VMID-side loop down to 67.6 deg (typical,
   extracted). The loop's crossover at rest fell from 25.9 to 21.5 MHz.
   integ_block at typical then read an INL of 0.226 % against 0.195 %, 4.508 against 4.520
   ns/pC, and the same W0. In the channel the slower follower costs linearity at full scale.
   Between the fresh-clone runs on 05bcbb8 and c4383a3, which differ in XCF1 and the stability
   bench alone, the 10 pC read-back went from 0.224, 0.199 and 0.078 pC to 0.249, 0.225 and
   0.116 pC at typical, slow and fast, and the INL from 0.82, 0.77 and 0.69 % to 0.87, 0.83
   and 0.75 %. Both stay inside their rows.

Reset amplifier with its slew boost on (open)
   With 100 to 250 uA drawn from Cint the boost carries the excess over the main output, and
   the loop has -0.5 to -11.4 deg at typical, 0.2 deg at slow (100 uA) and down to -16.9 deg at
   fast. A transient at typical with 175 uA drawn from Cint oscillates at 26 MHz with 32 mVpp on
   Cint. Near its onset the boost adds some 19 times the main output's current gain, which lifts
   the loop gain by 14 dB and the crossover from 17 to some 30 MHz, and its own nodes rw and rbd
   add poles between 20 and 50 MHz. At rest the boost is off and the loop keeps 69.3 deg. The
   changes below were tried on the schematic integrator at typical, where the worst load read
   -2.9 deg, and none is kept:

   - a faster boost mirror (XMOS and XMSD at 0.3 um, or XMSD and XMRM at two and four times their
     width): -5.7, -9.3 and -10.0 deg, with the crossover at 42 to 47 MHz;
   - a lead capacitor of 8 to 16 um a side from Cint to rp or rq: -10.9 to -1.1 deg, and up to
     8 deg less at rest;
   - 20, 50 or 150 kOhm into XMOS's gate: 3.4, 13.8 and 32.9 deg, but at 150 kOhm the boost
     turns off with some 45 ns instead of the keeper's few ns;
   - a boost threshold of 37.5 or 50 uA instead of 25: 40.7 and 58.3 deg, but at 50 uA the
     amplifier sources about 260 uA within 0.16 V of VSTART instead of 700 uA. With the boost
     mirror at 36 or 48 times to win the current back, 34.5 and 35.9 deg;
   - cross-coupled loads at half the diodes instead of 5/8: 5.8 deg.

   The boost needs a wider input range than the pair's, for example a degenerated pair of its
   own, so that near its onset its gain stays close to the main output's. That is not built, and
   the stability row stands pending.

Crossings and mismatch
----------------------

The sign-off corners pair fast transistors with a high supply and best-case passives, and slow
ones with a low supply and worst-case passives. The crossings configuration
(benches/crossings/crossings.toml) adds three corners that break those pairs: fast_low (ff,
1.08 V, 85 C, best-case resistors and capacitors), ss_best_passives (ss, 1.08 V, -20 C,
best-case passives) and ff_worst_passives (ff, 1.32 V, 85 C, worst-case passives). All nine
block benches ran at slow and at each of the three, on 2026-12-21, on the schematic with
qtc_integrator extracted from its layout, with the circuits as they stood after the VSTART
ladder and W0 changes and before the VMID filter. Slow ran in ``make crossings``. That target then wrote every corner into one
output folder, which each corner emptied (it now gives each corner its own), and the
integrator bench alone takes about 18 minutes a corner, so its loop was stopped after slow and
the other three corners were run with ``signoff sim benches/crossings/crossings.toml`` on the
same benches (``--corner`` and ``--out build/crossings/CORNER``). The table gives the figures as
the benches print them.

Every block still does its job at the crossings. The LNA keeps its gain, termination, margin and
30 dB of supply rejection, the discriminator fires on the 0.5 pC pulse with no false hits, the
V/I keeps 55 deg or more, the ladder stays under 0.01 mV per mV of VDD, and the decoupling and
the sequencer's timing do not move. Five things miss their budgets, mostly at the fast and
best-passive crossings, and are described below the table. The causes were found in one-off
copies of the benches' decks at the same corner, on the same day and netlists, with inner nodes
saved. No circuit has been changed for them yet.

===========  =====================  =======  ========  ================  =================
Bench        Figure                 slow     fast_low  ss_best_passives  ff_worst_passives
===========  =====================  =======  ========  ================  =================
lna_block    lna_base_mv            0.03     0.04      0.03              0.03
             lna_gain               -2.494   -2.477    -2.465            -2.507
             lna_rin_ohm            54.4     45.7      45.4              54.8
             lna_psrr_db            30.6     30.1      31.4              32.6
             lna_pm_deg             80.6     76.8      74.8              78.7
             lna_noise_nv           4.00     4.97      3.92              4.95
             lna_i_ma               1.49     1.55      1.49              1.52
lpf_block    lpf_fc_mhz             5.15     7.14      7.44              5.00
             lpf_q                  0.575    0.604     0.589             0.583
             lpf_pm_deg             59.1     55.1      52.6              60.2
             lpf_psrr_db            39.1     35.3      38.7              37.8
             lpf_peak_mv            94.3     144.5     170.3             88.4
disc_block   offset_mv              -0.17    -0.18     -0.37             -0.97
             fires_05pc             yes      yes       yes               yes
             delay_05pc_ns          9.7      9.4       9.8               6.7
             disc_width_ns          21.0     21.3      22.0              36.6
             false_hits             0        0         0                 0
integ_block  idis_ua                30.2     27.5      30.4              27.8
             cint_pf                44.6     36.6      36.6              44.5
             vi*_pm_deg, least      79.1     69.4      72.1              55.0
             gm_ms                  1.039    1.079     1.213             0.946
             ns_per_pc              4.30     4.90      4.98              4.25
             w0_ns                  529.9    473.4     433.4             567.4
             widths, 50 pC (ns)     745.1    718.0     682.2             779.6
             inl_pct                0.121    0.144     0.070             0.211
             late_hit_dq_pc         -0.040   -0.079    -0.076            -0.044
             reset_err_mv           0.057    0.173     0.037             0.089
             integ_i_ma             0.281    0.339     0.281             0.350
wcomp_block  delay_ns               37.0     30.4      33.5              32.0
             hysteresis_mv          2.01     0.83      1.77              0.92
             kickback_mv            0.43     0.95      0.50              0.91
             vref_next_mv           -0.139   -0.131    -0.118            -0.187
             noise_uv               31.7     78.3      33.0              78.4
vref_block   dc_vstart_mv_per_mv    0.00513  0.00813   0.00624           0.00300
             vref_pm_deg            73.1     71.0      71.9              71.1
             vstart_psrr_db         55.5     47.7      52.8              58.2
reset_block  idle_offset_mv         -4.26    -6.08     -4.32             -5.46
             reset_err_mv           0.007    0.133     -0.040            0.080
             reset_err_overload_mv  0.097    0.224     0.077             0.166
             dc_cint_mv_per_mv      0.00795  0.0142    0.00996           0.00558
             cint_ripple_mvpp       0.132    0.247     0.167             0.113
             vstart_kick_mv         -0.039   0.112     -0.030            0.052
             width_50pc_ns          746.1    720.0     683.9             781.4
decap_block  pin_mvpp               19.85    19.87     19.91             19.78
seq_cosim    out_delay_ns           0.73     0.67      0.73              0.63
             arm_ns                 408.8    408.8     408.8             408.7
             reset_start_ns         28.1     28.1      28.1              28.1
===========  =====================  =======  ========  ================  =================

Reset error at the fast crossings (open)
   After an overload the reset leaves Cint 0.224 mV above its idle level at fast_low and
   0.166 mV at ff_worst_passives, against 0.15 mV. After a 50 pC hit it is 0.133 mV in
   reset_block and 0.173 mV in the integrator bench at fast_low. Cint follows VSTART to within
   0.02 mV, and it is VSTART that is high. When Cint rises back through VREF early in the reset,
   the width comparator flips and kicks VREF up by 0.8 mV at the ff corners (0.25 mV at the ss
   ones). The kick reaches VSTART through R2 and decays on XCT with about 0.2 us, so 0.22 mV is
   still there 100 ns into the reset after an overload. With the comparator's reference input
   fed from an ideal copy of VREF, the same deck at fast_low gives -0.040 mV after the 50 pC hit
   and -0.042 mV after the overload. The fix we propose is to isolate the comparator's reference
   input from the ladder, with a tap of its own through a series resistor into a local
   capacitor, or with a buffer.

CINT supply sensitivity and ripple (open)
   At fast_low the idle CINT minus VREF moves 0.0142 mV per mV of VDD, against 0.01. The ladder
   gives 0.0081 of it and the reset amplifier's offset 0.0061 (0.0051 and 0.0028 at slow). Most
   of the ladder's share is the VMID op-amp's own supply rejection, since rsense, the node that
   it holds at VMID, moves 0.0044 mV per mV at both corners. The idle ripple on CINT is
   0.247 mVpp at fast_low, and the 0.1 mVpp budget is missed at every corner, slow included
   (0.132 mVpp, of which 0.041 comes in on VSTART). At fast_low the amplifier's output cascode
   XMCP is in triode, with 71 mV across it (pcs at 0.661 V, CINT at 0.590 V), against 159 mV at
   slow. Its gate bias pcb comes from the long XMPB0 diode, whose Vsg is 0.87 to 0.89 V at both
   corners, while the Vsg of XMCP itself falls from 0.556 to 0.455 V. pcs then follows only 11.8
   of the 20 mVpp of ripple, and the output PMOS XMOP turns the rest into current. With pcb held
   0.12 V higher (VDD - 0.75 V) in a one-off copy, pcs rises to 0.748 V and the ripple on CINT
   falls to 0.152 mVpp, but the DC figure only to 0.0132 mV per mV. We propose to derive pcb
   from a replica of XMCP at its own current density, so that the cascode's headroom follows its
   threshold, and to recheck the output's peak current at slow, which the present low bias was
   chosen for. The DC figure also needs more supply rejection from the VMID op-amp and from the
   reset amplifier's offset, which we have not traced further.

Filter buffer slewing with best-case passives (open)
   With best-case capacitors the filter is faster (fc 7.1 to 7.4 MHz), and at 50 pC its output
   peaks at 145 mV at fast_low and 170 mV at ss_best_passives, against 94 mV at slow and the
   0.1 V above VMID that the plan allows the buffer's input at 1.08 V. The same network with an
   ideal buffer peaks at 116 and 117 mV. Between 120 and 140 ns the output NMOS turns off (its
   gate falls to 0.17 V at fast_low and 0.24 V at ss_best_passives), so OUT rises only on the
   375 uA pull-up while node1 falls ahead of it through C4. OUT lags the ideal response by up to
   50 mV and then overshoots. Its area falls short of the input's by 0.7% at ss_best_passives
   and 1.7% at fast_low. The buffer slews at slow too (gate at 0.38 V), but there the area is
   only 0.4% short. Small pulses do not slew, so this is a compression at full scale. The
   integrator bench now takes its drive from the LNA and the filter (below), so its INL row
   sees it at the three sign-off corners, though not at these crossings. We propose a
   class-AB pull-up, for example with its gate driven from the drive node through a capacitor,
   checked against the supply rejection that the class-A output was chosen for.

Width comparator at the fast crossings (open)
   At fast_low and ff_worst_passives the comparator's first stage has a gain of 5.4, against
   25.7 at slow, so its input noise is 78 uV rms, its hysteresis falls to 0.8 to 0.9 mV, and it
   kicks VREF by 0.9 mV. The NMOS mirror load holds the pair's drains at 0.53 to 0.55 V, while
   the tail sits only one PMOS Vsg (0.37 V when hot) above the bench's 0.3 V input, which leaves
   0.12 V across the pair (0.19 V at slow). At the channel's VREF of 0.265 V there is less
   still. VREF is also 0.12 to 0.19 mV off when the next decision can come, at every corner,
   against the 0.1 mV budget. We propose a load with a lower Vgs (wider at the same length, or a
   folded load) so that the pair keeps 0.2 V at ff and 85 C with its input at 0.26 V, with the
   noise checked again. The isolation proposed above also keeps the kick off the ladder.

Discriminator preamp at ff_worst_passives (open)
   At ff, 1.32 V and 85 C with worst-case resistors the preamp's outputs sit at 0.686 V and its
   tail at 0.742 V, so the input pair has 56 mV across it and a gain of 0.72 (8.7 at slow). The
   worst-case rppd loads and a tail current that grows with the supply (0.34 mA for the block,
   0.25 mA at slow) lift the loads' drop from 0.50 to 0.69 V. The comparator stage's own offset
   is then divided by 0.72 instead of 8.7 on its way to the input, and the systematic offset is
   -0.97 mV at the discriminator's input, or -0.39 mV at IN. That leaves 0.21 mV of the 0.6 mV
   trigger level before any mismatch, while the offset bench gave 0.43 mV sigma at typical. The
   block still fires on the 0.5 pC pulse and sees no false hits under ripple. We propose a tail
   current set as a fixed voltage over an rppd of the load's type, so that the loads' drop no
   longer follows the resistor corner and the supply, or smaller loads that keep 0.15 V across
   the pair at this corner.

W0 and the 50 pC width at the crossings
   W0 in the integrator bench runs from 433 ns at ss_best_passives to 567 ns at
   ff_worst_passives (530 ns at slow). W0 is Cint (VSTART - VREF)/Idis, and these two crossings
   pair the smallest Cint (36.6 pF) with the largest net discharge (30.4 uA, ss and cold), and
   the largest Cint (44.5 pF) with the smallest (27.8 uA, ff and hot). At 433 ns BELOW would
   rise only 13 ns after the latest ARM, so the func bench was run at both crossings as well
   (``signoff sim benches/crossings/crossings.toml func``, same day, schematic with the
   extracted integrator). In the channel the ends are closer together. The 2 pC width is 484 ns
   at ss_best_passives and 548 ns at ff_worst_passives, which puts W0 near 475 and 539 ns on the
   line through the 2 and 50 pC widths, and the 50 pC width is 713 and 756 ns. The 10 pC
   read-back error is 0.033 and 0.247 pC, against 0.3 pC. Both ends therefore stay inside the
   plan's 440 to 600 ns and the 850 ns window bound before mismatch, with 35 ns to spare at
   ss_best_passives. The inl bench and the other channel benches have not been run at the
   crossings.

Mismatch target drew no samples
   The first ``make mismatch`` passed ``--samples 20`` to the func and inl benches, but signoff
   draws samples only for rows that ask for them, and no func or inl row does. It would have
   run typical once. The target now runs its own configuration, whose rows ask for five
   samples a draw.

Mismatch at typical
   ``make mismatch`` runs func and inl on fixed-seed mismatch samples at typical, in four draws
   of five (seeds 1 to 4), each judged against rows of its own configuration
   (benches/mismatch/mismatch.toml). All 20 samples ran on 2026-12-21 on commit d1fdafc, on
   the schematic with the extracted integrator, with the target's command for each seed run
   side by side (``-j 2`` each, into build/mismatch/seedN). Eighteen samples converted; on two
   (40002 and 40003) no 2 or 10 pC hit gave an OUT pulse, in func or in inl, for the reason in
   the next note. The figures of the 18:

   =========================  =======  =======  =========  ==================
   Figure                     least    most     sigma      samples
   =========================  =======  =======  =========  ==================
   W0 (inl)                   469 ns   538 ns   19 ns      18
   2 pC width (func)          478 ns   547 ns   19 ns      18
   50 pC width (func)         685 ns   773 ns   24 ns      18
   10 pC read-back error      0.15 pC  0.27 pC  0.03 pC    18
   INL                        0.74 %   0.93 %   0.06 %     18
   =========================  =======  =======  =========  ==================

   The least W0 lies 59 ns after the latest ARM at 410 ns and 25 ns past ARM plus the width
   comparator's 34 ns. The widest 50 pC pulse ends 77 ns inside the window bound at 850 ns,
   and the channel is ready again 28 ns after OUT falls plus the 100 ns reset, so 0.90 us
   after a 50 pC hit on the widest sample. Every row of the configuration is met on the 18;
   on seed 4 they print "not measured" for the two samples.

Untrimmed threshold under mismatch
   On samples 40002 and 40003 DISC stayed high from the start of the run, so the sequencer saw
   no edge until the 50 pC hit. A copy of sample 40002's deck with the inner nodes saved (not
   committed) showed the LNA's output at rest 0.14 mV above VMID and VTH 1.5 mV above it, with
   DISC high. A bisection on the operating point in the same deck put the discriminator's trip
   point at 1.645 mV above VMID: its offset, 1.5 mV at its input, took the trip point past the
   pin's 1.5 mV. The plan's trigger level, 0.6 mV at IN, is 1.4 times the offset's sigma (0.43
   mV at IN from the offset bench), so about one channel in twelve would fire at rest
   untrimmed, and a 3-sigma offset the other way (1.3 mV at IN) would set the level at 1.9 mV,
   past the 0.5 pC pulse's 1.67 mV peak. The specification gives the offset before trim: the
   channel is meant to be used with VTH trimmed on each channel. Two copies of the func deck of
   samples 40002 and 40003 (not committed) trimmed VTH first: a copy of the deck without the
   sequencer, loaded again under the sample's seed so that every device keeps its draw, finds
   the trip point by bisection on the operating point, and the run then goes on with VTH 1.5 mV
   above it. With VTH 3.145 and 3.256 mV above VMID (trip points 1.645 and 1.756 mV) both
   converted: the func readout on those runs gave a 10 pC error of 0.19 and 0.27 pC, 2 pC
   widths of 487 and 520 ns, 50 pC widths of 691 and 734 ns and lead times of 9.5 and 9.7 ns.
   Their inl was not run trimmed. The trim is not in the committed benches. signoff refuses a
   deck that reseeds ("a deck simulates one sample"): trimmed func and inl decks that did so
   were committed once and taken out in the next commit when make mismatch stopped on that
   message. Besides, the co-simulated sequencer does not start in a transient that follows an
   operating point in the same run. The trim therefore has to happen inside the transient, with
   the sequencer held in reset while it searches and VTH's 10 us pin filter settled before the
   first hit; that bench is not built. It stands in signoff/pending.

W0 spread under mismatch, block by block
   To find what spreads W0 under mismatch, one-off operating-point decks (not committed) held
   Cint at 0.45 V in the channel's netlist (the extracted integrator, no logic, RELEASE high)
   and read the current that the circuit draws from Cint while ARM is low (the gate) and
   after ARM, with VSTART - VREF and the filter's output, on 20 fixed-seed mismatch draws at
   typical and at slow. Mismatch was left on in one block at a time (mm_ok off on every other
   device). W0 is then estimated as T_gate + (Cint (VSTART - VREF) - I_gate T_gate) / I_arm,
   with T_gate = 400 ns and Cint = 40 pF. It leaves out the delays, the charge that the reset
   leaves on Cint as it turns off, and the width comparator, so it reads about 50 ns below the
   benches' W0, but its spread is the DC part of theirs. The net current is read after ARM,
   and for the LNA and the filter it is the current that their offset adds during the gate.

   ==================================  ================  ===================
   Mismatch on                         current, sd       W0 estimate, sd
   ==================================  ================  ===================
   every block                         0.80 uA (2.7 %)   16.6 ns
   qtc_integrator                      0.90 uA (3.1 %)   13.8 ns
   qtc_lna (its offset on the V/I)     0.80 uA, gate     11.0 ns
   qtc_bias (the 10 uA copy)           0.54 uA (1.8 %)   8.5 ns
   qtc_lpf (its offset on the V/I)     0.36 uA, gate     4.9 ns
   qtc_vref (VSTART - VREF, 1.8 mV)    -                 2.5 ns
   ==================================  ================  ===================

   At slow the whole spread is 17.3 ns (integrator 13.5, LNA 10.9). Inside the integrator
   (its schematic, in device groups) the V/I's IN-side follower with its output mirror gives
   0.47 uA and its VMID-side follower 0.37 uA: a follower's offset drives current through the
   850 ohm Gm resistor, and the output mirror copies its 20 uA of quiescent current with its
   own error onto Cint, where a second copy takes it back out. The six discharge units with
   their reference give 0.24 uA; the reset amplifier and the switches give none, since
   RELEASE turns them off. The three groups add in quadrature to 0.64 uA against 0.95 uA
   with the whole integrator, a gap that 20 draws leave open. The LNA's offset, 0.72 mV at
   the filter's output, reaches the V/I's input during the gate. W0 is the channel's
   pedestal, which the tester reads and takes out, so this spread costs window margin and not
   accuracy. Narrowing it would take a V/I whose quiescent current does not cross Cint's
   node, larger follower devices, or a baseline sampled while idle in place of VMID at the
   V/I's reference input; none of these has been built.

Mismatch at slow and fast
   Where W0 and the 50 pC width keep least margin, the func bench ran on the five samples of
   seed 2 at slow and at fast (``make mismatch MISMATCH_CORNER=slow MISMATCH_BENCHES=func
   SEEDS=2 JOBS=2``, and the same at fast), on 2026-12-21 with the circuits of d1fdafc, on the
   schematic with the extracted integrator. Seed 2 was taken because the widest 50 pC pulse of
   the earlier round at typical was in its draw. At slow the 50 pC width ran from 779 to 839 ns
   (sample 20004, 11 ns inside the window bound) and the 10 pC error from 0.19 to 0.24 pC. At
   fast the 2 pC width ran from 441 to 506 ns. On sample 20003 it was 441 ns at 4.30 ns/pC,
   which puts W0 near 432 ns on the line through its widths, under the 444 ns of ARM plus the
   width comparator that the configuration's W0 row holds. A copy of that run's deck with the
   inner nodes saved (not committed, 2 pC hit only) showed ARM 404 ns after OUT rose and Cint
   crossing VREF 412 ns after it, 7.7 ns after ARM, with BELOW 29 ns later. At 4.30 ns/pC a 0.5
   pC hit crosses about 1 ns after ARM, so this sample still reads the specified range, with
   about 1 ns to spare; a charge under about 0.3 pC would cross before ARM and end at ARM. Its
   10 pC error was 0.10 pC. The same block-by-block estimate at fast gives a W0 spread of 19.2
   ns (integrator alone 18.7 ns, LNA alone 12.4 ns, on the same 20 draws), so the causes are
   those at typical. No design change has been tried for it yet. The inl bench did not run at
   slow or fast under mismatch. This stands in signoff/pending.

Step at ARM under mismatch
   ``make mismatch`` now first prints the current into Cint that changes at ARM, from two
   operating points (ARM low and ARM high, Cint forced to VSTART) on each of 20 samples at
   typical, slow and fast, and runs the func bench on the sample with the largest step. Without
   the offset correction the step is 0.73, 0.70 and 0.77 uA sigma at typical, slow and fast
   (means 0.25, 0.74 and -0.56 uA), up to 2.25 uA, against 0.5 uA at 3 sigma (armstep, schematic
   with the integrator extracted, on 300c05b, whose ladder was the 1:4 one). On that sample (slow, seed 1, sample 2) the 2 pC
   readings at four clock phases spread by 0.135 pC, and by 0.073 pC on the first sample of the
   same draw, against 0.05 pC. The correction brought the step to 0.11 uA sigma at typical on
   five samples.

Simulation time
---------------

Every channel bench simulates the whole channel on transistors, with the integrator extracted
from its layout (247 transistors of about 360) and the sequencer in Icarus. Its cost is the
number of timepoints the solver accepts times about 21 ms a timepoint at typical, nearly all of
it in the transistor models, so the work went into the timepoints and into the length of the
records. A whole sign-off run took 60 to 87 minutes on 8 cores before, about 21,000 CPU seconds
in its benches.

Clock pin and breakpoints
   A 1.5 us copy of the func bench at typical (one-off decks, not committed, with ngspice's
   ``rusage``; other sign-off jobs ran on the machine) shows where the timepoints went. The
   10 fF wire load behind the clock's 50 ohm has a time constant of 0.5 ps. After each of the
   PULSE source's four corners a period the truncation error of its charge held the step near
   1 ps, and the step then doubled 12 to 14 times. Without the load, the source's own
   breakpoints were left: after a permanent breakpoint ngspice cuts the next step to a tenth of
   the smaller of the last step and the distance to the next breakpoint, so each flat part of
   the clock took about seven steps. XSPICE's square source places its corners as temporary
   breakpoints, where the step is only cut to land on them.

   =================  =========  ============  ===========  ==============
   Clock source       Pin load   Largest step  Timepoints   Transient (s)
   =================  =========  ============  ===========  ==============
   PULSE              10 fF      0.2 ns        13,927       141
   PULSE              10 fF      5 ns          8,472        122
   square             10 fF      5 ns          9,497        118
   PULSE              none       5 ns          3,967        55
   square             none       5 ns          2,208        48
   stopped            none       5 ns          765          16
   =================  =========  ============  ===========  ==============

   The benches now take the clock from the square source through the same 50 ohm, with 0.5 ns
   edges and no load on the pin, and run with a largest step of 5 ns (``tran 5n``). A quiet
   clock period costs 8 timepoints. The load moved the logic's clock edge by 0.5 ps. The
   solver's tolerance is not a lever: with reltol 1e-3 the func bench ran in 40 % less time but
   its 10 pC read-back moved by 0.010 pC at typical and 0.019 pC at slow, so it stays at 1e-4.
   Nor is the offset bench's ramp: over 10 us in place of 30 it would save about 300 s, but
   the sigma of the 50 samples moved from 0.434 to 0.425 mV, so the ramp stays at 30 us.

Temporary breakpoints on another source's corner
   With the square source a run stopped at 510 ns on "timestep too small": the hit's PWL
   corner and the clock's falling edge sat at the same time, rounded differently, and the
   temporary breakpoint left a step of 2.5e-22 s. The clock now runs at 99.75 MHz for its first
   50 ns, so its corners sit 0.125 ns off the 10 ns grid on which every other source of the
   benches has its corners.

Figures before and after
   The func, pileup and phase benches as they were (same records) with the old clock and with
   the new one, at the three corners, on the schematic with the extracted integrator
   (``signoff sim``, 2026-12-21). The largest change is 0.0021 pC.

   ==========================  ========  ========  ========  ========  ========  ========
   Figure (pC)                 typ old   typ new   slow old  slow new  fast old  fast new
   ==========================  ========  ========  ========  ========  ========  ========
   func, 10 pC read-back       0.2305    0.2307    0.2097    0.2076    0.0815    0.0830
   pileup                      0.0083    0.0078    0.0417    0.0413    0.0072    0.0081
   pileup at the ready time    0.0071    0.0063    0.0521    0.0527    0.0602    0.0593
   clock phase spread          0.0133    0.0139    0.0385    0.0376    0.0246    0.0255
   ==========================  ========  ========  ========  ========  ========  ========

Records
   Each bench now simulates what its rows need, with hits 1.0 us apart. Rows that share only a
   reference hit share a deck, each read from its own hit: the clock-phase hits are in func,
   the late hit and the overload in pileup, and the TEST edge in calisol. The overload bench's
   later probes and its recovery time moved to ``make overload-recovery``. The planted fault
   in the CAL T-switch is now caught by a row on the switch alone (cal_block, the net charge
   that a 1 V step puts into IN with test mode off, 0.07 to 0.09 fF against its 10 fF budget,
   schematic, fresh-clone run on c4383a3),
   so the fault's rerun costs seconds rather than three channel runs. The ripple of the psrr
   bench costs about 8,500 timepoints a us, because the solver follows the supply network's
   ringing after every 1 ns edge, so the ripple runs only from 0.2 us before the first rippled
   hit to the end of the record.

   ============  ==============  ==============  ========================================
   Bench         Record before   Record now      Hits now
   ============  ==============  ==============  ========================================
   func          5.0 us          6.45 us         2, 2, 2, 2 (four clock phases), 10, 50
   phase         6.3 us          in func
   inl           12.5 us         8.45 us         0.5 to 50 pC, eight charges
   pileup        5.6 us          8.65 us         2, 50, 2, 50, ready hit, 2 with a late 50,
                                                 500, 2
   late          5.5 us          in pileup
   overload      11.9 us         in pileup       later probes in ``make overload-recovery``
   psrr          9.5 us          6.6 us          2, 10, four rippled 2 pC
   calisol       5.0 us          5.15 us         2, 10, 2 and 2 with CAL steps, 2 with TEST
   testedge      4.4 us          in calisol
   startup       8.5 us          7.75 us         ramp, 4 us power-up, 2, 10, 2
   power         5.0 us (typ)    5.0 us (typ)    2, 10, 50, 2
   ladder        11 us (typ)     11.4 us (typ)   STROBE, CAL 1 to 8 pC
   all corners   239 us          146 us
   ============  ==============  ==============  ========================================

Time table
   Every run of both configurations in the fresh-clone ``.ci/run`` on c4383a3 (2026-12-21),
   made by ``make timetable`` from its run folders (wall seconds from the writing of each deck to
   the last line of its log, with eight runs side by side on 8 cores; timepoints are the rows
   that wrdata wrote). The .noise, .ac and operating-point benches have no record length.

   ===========  ========  =========  ======  =====================
   Bench        Corner    Record us  Wall s  Timepoints per us
   ===========  ========  =========  ======  =====================
   cal_block    typ       0.40       1
   cal_block    slow      0.40       2
   cal_block    fast      0.40       1
   calisol      typ       5.15       164     1,826
   calisol      slow      5.15       162     1,797
   calisol      fast      5.15       176     1,805
   func         typ       6.45       205     1,775
   func         slow      6.45       228     1,759
   func         fast      6.45       207     1,730
   inl          typ       8.45       261     1,823
   inl          slow      8.45       290     1,794
   inl          fast      8.45       267     1,771
   ladder       typ       11.00      322     1,836
   noise        typ                  17
   noise        slow                 27
   offset       typ, 50   31.00      209
   pileup       typ       8.65       289     1,902
   pileup       slow      8.65       277     1,869
   pileup       fast      8.65       265     1,881
   power        typ       5.00       136     1,676
   psrr         typ       6.60       504     6,009
   psrr         slow      6.60       500     6,054
   psrr         fast      6.60       523     5,909
   stability    typ                  49
   stability    slow                 55
   stability    fast                 45
   startup      typ       7.75       162     1,367
   startup      slow      7.75       170     1,380
   startup      fast      7.75       170     1,309
   integrator   typ       9.40       72
   integrator   slow      9.40       79
   integrator   fast      9.40       68
   all                    173.4      5,903
   ===========  ========  =========  ======  =====================

   The whole ``.ci/run`` took 15.6 minutes on 8 cores and 5,990 CPU seconds (user and system,
   from ``time -v``), with the package installs, the unit and directed tests, DRC, LVS,
   extraction and both planted faults. The first fresh-clone run of the shorter records
   (05bcbb8, other jobs on the machine) took 18.7 minutes and 6,820 CPU seconds. A 2-core
   machine needs about 50 minutes for the present run.

CPU budget
   The benches are held to 8,000 CPU seconds for the whole run, so that a 2-core machine
   finishes well inside CI's 120 minutes. The psrr bench is the largest item: under the ripple
   the solver follows the supply network's ringing after every edge of the ripple and of the
   clock, about 6,000 timepoints per us against 1,800 without it.

   ======================================================  ========
   Item                                                    CPU s
   ======================================================  ========
   psrr, three corners                                     1,550
   pileup, three corners                                   850
   inl, three corners                                      850
   func, three corners                                     650
   calisol, three corners                                  520
   startup, three corners                                  520
   ladder and power, typical                               495
   offset, noise, stability, cal_block and its fault       420
   integrator configuration (DRC, LVS, extraction, three   300
   runs, the layout fault)
   set-up, unit tests, directed test of the sequencer      150
   channel model bench and its planted fault               820
   logic bench, reset test and their fault                 5
   sequencer flow at slow and fast                         120
   all                                                     7,250
   ======================================================  ========

   The model, logic and flow rows are the walls of their runs in the fresh-clone runs on a2f6ccd
   and b7fd424 (one thread each). The model bench took 150, 232 and 175 s at typical, slow and
   fast on a2f6ccd, and 129, 153 and 126 s on b7fd424, once its V/I deck no longer needed gmin
   stepping; about 70 s of it is the transistor channel, and its planted fault reruns it at every
   corner. The whole ``.ci/run`` took 21.9 minutes and 7,140 CPU seconds on a2f6ccd (user and
   system, ``time -v``), and 19.3 minutes and 6,311 CPU seconds on b7fd424, against the table's
   7,250 and the 8,000 budget. The same commit's runs differ by up to 15 % in CPU time with the
   machine's speed: a third run, on dd8662e (docs after a2f6ccd), took 23.7 minutes and 8,230 CPU
   seconds with every bench 20 % slower, so the budget keeps little margin. The wall is set by the chain of the longest benches now, not by the cores: psrr's
   three runs take about 8.5 minutes each, and the model bench's fault reruns come after the
   clean pass.

   After the noise changes the budget is missed. The fresh-clone ``.ci/run`` on c83dbc8 took
   32.6 minutes and 11,141 CPU seconds, and the one on d8029b4 (the same circuits, the planted
   fault mended) 30.8 minutes and 10,254 CPU seconds, with no other job on the machine in either
   (user and system, ``time -v``). The benches' walls summed to 8,828 and 8,112 s
   (``make timetable``), against 5,086 s on a9baeb7 (the circuits of ab98ba3), with the same
   timepoints per us. Alone on the machine, func at typical took 208 CPU s on ab98ba3 and 231 s on c83dbc8 (``signoff sim``,
   2026-12-22): the integrator's 22 more devices (the V/I's 1:2 mirror, its folds and their
   units) cost about 11 %. In the d8029b4 run the same bench took 323 s beside seven others,
   against 176 s in the a9baeb7 run, so most of the rise is the machine running eight benches at
   once more slowly than on the earlier day, which no commit sets.

   The start-up bench now runs the settled channel and three power-up records of 29, 46 and
   29 us, with the clock stopped while RST_N holds the sequencer. It took 230 to 257 s a corner
   in the fresh-clone ``.ci/run`` on f836d5f, which took 15.4 minutes and 5,305 CPU seconds in
   all, with func at 135 to 150 s beside seven others against 323 s in the d8029b4 run, so the
   machine ran about twice as fast
   as on 2026-12-22, and the run is within both aims. The margin depends on the machine's speed,
   which differed by a factor of two between these runs.
