ibaqt datasheet
===============

ibaqt is a one-channel, self-triggered charge-to-time converter for photomultiplier readout, a
hard macro in IHP SG13G2 on sg13_lv devices at 1.2 V. Each anode hit on IN becomes one pulse on
OUT. The rising edge marks the hit, asynchronously to the clock, and the width is the pedestal
W0 plus the charge times the gain, from 0.5 to 50 pC, with the channel ready again within 1 us.
A charge-injection test mode gives a production tester the pedestal and the gain of each
channel. The conversion control is a small synchronous sequencer on a 100 MHz clock, placed and
routed with the analog blocks' digital neighbours.

How the figures were made
-------------------------

Every figure names its view and its run. *Schematic* means the analog blocks as transistors
with the kit's resistors and capacitors, junction areas and estimated wire loads, and the
integrator extracted from its drawn layout (so every channel figure has the integrator
extracted). *Extracted* means the integrator alone, on its extracted layout, driven by the
kit-built LNA and filter. *Model* means the real-number channel model, whose parameters come from
block benches at the same corner. Unless a table says otherwise the figures are from the
sign-off run {RUN}. The corners are:

=======  =======  ======  ======  ================================
Corner   Process  VDD     Temp.   Resistors and capacitors
=======  =======  ======  ======  ================================
typ      tt       1.2 V   27 C    typical
slow     ss       1.08 V  -20 C   worst-case
fast     ff       1.32 V  85 C    best-case
=======  =======  ======  ======  ================================

Block diagram
-------------

::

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

The anode is terminated in 50 ohm to VMID and DC-coupled. The LNA (gain 2.5 from IN) drives the
discriminator and a Sallen-Key low-pass, which delays the charge until the discriminator has
released Cint. From the release, the V/I (about 1.1 mS) charges Cint (about 41 pF) with the
filtered pulse while a constant discharge (about 29 uA) takes it down towards VREF. ARM, 400 to
410 ns after the hit, ties the V/I's input to VMID and arms the width comparator, and OUT falls
when Cint crosses VREF. The clock therefore sets neither edge of OUT.

Ports
-----

=============  =========  ==============================================  ==============================
Port           Direction  Level                                           Source in the benches
=============  =========  ==============================================  ==============================
VDD, VSS       supply     1.08 to 1.32 V                                  VDD through 1 ohm and 1 nH
IN             analog in  VMID at rest, pulses down to -167 mV at 50 pC   anode current, 5 pF, 1 nH
VMID           bias in    0.35 V                                          10 ohm and 1 uF at the pin
VTH            analog in  1.5 mV above the channel's own trip point       1 kOhm and 10 nF
                          (0.6 mV at IN), trimmed on each channel
CAL            analog in  falling steps of 125 mV a pC, test mode only    50 ohm, 15 ns edges
IREF           current in 10 uA into the pin                              current source with 1 MOhm
CLK            digital in 100 MHz                                         50 ohm, 0.5 ns edges
RST_N          digital in active low, asynchronous                        50 ohm, 1 ns edges
TEST, STROBE   digital in CMOS; STROBE acts only in test mode             50 ohm, 1 ns edges
OUT            digital    CMOS, one pulse a conversion                    50 fF and a kit buffer
               out
=============  =========  ==============================================  ==============================

Operating conditions
--------------------

=====================================  ===================================================
Condition                              Value
=====================================  ===================================================
supply                                 1.08 to 1.32 V
temperature                            -20 to 85 C
input charge                           0.5 to 50 pC, the bench pulse rising in 10 ns and
                                       falling in 20 ns
input beyond full scale                OUT ends at the window bound up to ten times full
                                       scale (see Overload)
hit rate                               one conversion at a time, ready again 0.95 us
                                       after the hit at most
power-up time                          4 us from VDD at its level
VMID source                            0.35 V, at most 10 ohm, 1 uF at the pin
IREF                                   10 uA; W0 and the gain follow IREF one for one
=====================================  ===================================================

Electrical characteristics
--------------------------

{TABLE}

Conversion timing
-----------------

::

   DISC    ___/‾‾‾\______________________________________________________________
   OUT     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________
   RELEASE ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
   ARM     ___________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________
   BELOW   ____________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
   Cint    ‾‾‾\/‾‾‾‾‾‾‾‾‾‾\___________________________
              ^ hit       ^ charge in          ^ ARM    ^ VREF crossed
              0 ns        about 150 ns         400-410  W0 + gain x Q

==========================================  ==============================================
Event                                       Time after the DISC edge
==========================================  ==============================================
OUT rises, Cint released                    at once, with no clock in the path
signal charge on Cint complete              about 150 ns
ARM: V/I input tied to VMID, comparator     400 to 410 ns (clock)
armed
OUT falls                                   when Cint crosses VREF, plus the comparator's
                                            delay: W0 + gain x Q
window bound, OUT forced low                840 to 850 ns (clock)
RELEASE falls, Cint reset to VSTART         20 to 30 ns after OUT falls, for 100 ns
ready for the next hit                      at most 950 ns
==========================================  ==============================================

A hit while the channel is busy is ignored, and so are a STROBE outside test mode and a DISC that
stays high. Without a clock a hit leaves OUT high, and the conversion ends at the bound once the
clock returns.

{SECTIONS}
