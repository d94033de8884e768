Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by reading and hand
calculation, against the specification and the kit's figures. Each row below is a case that
broke the first plan, worked through to a number. The fixes are in the circuits and the
sequencer. A second reading of the revised plan added rows 10 and 11, and building the channel added
row 12. "Covered by" names the
bench or run that must show each fix, and a pending row where that part is not built yet.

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
     - psrr_charge at every corner; the W0 of the model at each corner (pending with the model)
   * - 5
     - 3-sigma mismatch: 1 mV of DC error ahead of the V/I moves W0 by 16 ns, taking W0 under
       ARM at fast and the 50 pC width past the bound at slow.
     - serious
     - W0 440 to 600 ns with 3-sigma offsets, bound at 850 ns, ready by 950 ns.
     - pileup; func and inl on mismatch samples are not run yet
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
     - The gate never closed. A 50 pC hit 30 ns after ARM adds its whole charge to the running
       2 pC conversion, which then reads 52 pC. At 1 MHz Poisson rate about 11% of 2 pC
       readings see a hit in that interval.
     - serious
     - At ARM the V/I output is steered off Cint into a dummy node, and Idis stays on.
     - the late bench, with its own rows late_hit and late_hit_pulses (met at every corner)
   * - 11
     - A 1 kOhm reset switch with 40 pF settles 0.45 V to 0.3 mV in 290 ns, not in the 100 ns
       reset. At W0 of 600 ns a 50 pC hit leaves 6 mV on Cint for the next hit 1.0 us later
       (2 pC of error). The Idis drop across the switch was left out of W0.
     - serious
     - A 160u/0.13u PMOS switch (about 130 ohm) and a stronger VSTART buffer. The Idis drop is
       part of W0. The reset still settles in 124 to 142 ns (vref_block, schematic, at the
       three corners), so the case stays open.
     - the pileup bench's hit 10 ns after the ready time (own row pileup_ready, pending). That
       hit lands at the earliest time the sequencer accepts, so it is the worst case for any W0.
   * - 12
     - Test mode switched on: the CAL switch joins Ccal, held at VSS, to IN and pulls 2.8 pC out
       of it. The discriminator fires some 20 ns later, after the one busy cycle of the plan, and
       a conversion starts with no hit.
     - minor
     - The sequencer takes no hit for 500 ns after TEST changes, which also lets the filter
       settle.
     - the sequencer's directed test; the ladder bench (no false pulse)
