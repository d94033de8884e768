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
   ``make lna-drive`` (the lna_drive block bench at slow, schematic) gives 1.22 mA sourced at
   the 50 pC peak and 1.5% compression of the output's area against 25 times the 2 pC pulse.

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
   A 20 us bias filter would leave the mirrors unbiased for the first hits. A switch shorts the
   filter until a slow node trips, 6 to 11 us after power-up. A first filter resistor made of
   two MOS in triode leaked through its gates at 85 C and moved the filtered node by 15 mV, so
   the resistor is rppd.

Gain and W0
   The first V/I gave 3.4 ns/pC with W0 of 580 ns. The degeneration resistor went from 1 kOhm
   to 850 ohm and R2 from 8 to 7 units.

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
   slow. The stated power-up time is 4 us from the end of the ramp. At fast the filtered node
   then drifts by 0.4 to 1.2 mV over the next 8 us, because gate leakage through the 2 MOhm
   filter resistor sets a level of its own, with the filter's 20 us time constant.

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

Crossings and mismatch
----------------------

``make crossings`` was started once on 2026-12-21 with the block benches at slow first. It
stopped at that corner because the integrator's block bench read its discharge current by
device name, which the extracted integrator renumbers (the bench now reads it at the pin). At
slow every other block bench ran (schematic, qtc_integrator extracted): the LNA has 30.6 dB of
supply rejection and 80.6 deg, the filter 5.15 MHz, Q 0.575 and 59.1 deg, the discriminator
fires on the 0.5 pC pulse with a 21 ns DISC, the width comparator kicks VREF by 0.47 mV and it
is back within 0.41 mV at the next hit, VREF and VSTART follow VDD by 0.004 and 0.005 mV per mV,
and the reset leaves Cint 0.33 mV short after a 50 pC hit and 0.22 mV short after an overload.
The crossings fast and hot at 1.08 V and passives against transistors were not run, and
``make mismatch`` (func and inl on 20 samples) was not run in this round, for lack of time.
W0 and the 50 pC width against ARM and the window bound are therefore known only at the three
corners, from the func bench (W0 527, 605 and 498 ns, 50 pC width 751, 848 and 726 ns at
typical, slow and fast).
