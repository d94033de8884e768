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
