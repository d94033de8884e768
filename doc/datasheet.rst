ibaqt datasheet
===============

ibaqt is a one-channel, self-triggered charge-to-time converter for photomultiplier readout, a
hard macro in IHP SG13G2 on sg13_lv devices at 1.2 V. Each anode hit on IN becomes one pulse on
OUT. The rising edge marks the hit, asynchronously to the clock, and the width is the pedestal
W0 plus the charge times the gain, from 0.5 to 50 pC, with the channel ready again within 1 us.
A charge-injection test mode gives a production tester the pedestal and the gain of each
channel. The conversion control is a small sequencer on a 100 MHz clock, in SystemVerilog, which
goes through the kit's OpenROAD flow.

How the figures were made
-------------------------

Every figure names its view and its run. *Schematic* means the analog blocks as transistors with
the kit's resistors and capacitors, junction areas and estimated wire loads, and the integrator
extracted from its drawn layout (so every channel figure has the integrator extracted).
*Extracted* means the integrator alone, on its extracted layout, driven by the kit-built LNA and
filter. *Model* means the real-number channel model, whose parameters come from block benches at
the same corner. Unless a table says otherwise the figures are from the fresh-clone sign-off run
on f836d5f (``.ci/run``, 2026-12-23), the sign-off run below. The corners are:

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
filtered pulse while a constant discharge (about 29 uA) takes it down towards VREF (the model
bench's block figures at typical, schematic with the extracted integrator, sign-off run). ARM,
400 to 410 ns after the hit, ties the V/I's input to VMID and arms the width comparator, and OUT
falls when Cint crosses VREF. The clock therefore sets neither edge of OUT.

Ports
-----

=============  ===========  ==============================================  ==============================
Port           Direction    Level                                           Source in the benches
=============  ===========  ==============================================  ==============================
VDD, VSS       supply       1.08 to 1.32 V                                  VDD through 1 ohm and 1 nH
IN             analog in    VMID at rest, pulses down to -167 mV at 50 pC   anode current, 5 pF, 1 nH
VMID           bias in      0.35 V                                          10 ohm and 1 uF at the pin
VTH            analog in    1.5 mV above the channel's own trip point       1 kOhm and 10 nF
                            (0.6 mV at IN), trimmed on each channel
CAL            analog in    falling steps of 125 mV a pC, test mode only    50 ohm, 15 ns edges
IREF           current in   10 uA into the pin                              current source with 1 MOhm
CLK            digital in   100 MHz                                         50 ohm, 0.5 ns edges
RST_N          digital in   active low, asynchronous                        50 ohm, 1 ns edges
TEST, STROBE   digital in   CMOS; STROBE acts only in test mode             50 ohm, 1 ns edges
OUT            digital out  CMOS, one pulse a conversion                    50 fF and a kit buffer
=============  ===========  ==============================================  ==============================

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
power-up time                          25 us from VDD at its level (see Power-up)
VMID source                            0.35 V, at most 10 ohm, 1 uF at the pin
IREF                                   10 uA; W0 and the gain follow IREF one for one
=====================================  ===================================================

Electrical characteristics
--------------------------

Min and Max are the least and the greatest over the corners, where a figure was made at more
than one. The table is printed from the run's folders by ``python3 -m measure.datasheet
build/signoff``. Own rows are the project's, beside the specification's. Rows with no limit are
characteristics, not requirements.

================================================================  ==========================  =========  ========  =======  =========
Parameter                                                         Limit                       Min        Typ       Max      View
================================================================  ==========================  =========  ========  =======  =========
gain, ns/pC                                                                                   4.6        4.6       4.89     schematic
pedestal W0 (line at 0 pC), ns                                                                482.1      501       567.8    schematic
width at 50 pC, ns                                                                            717.4      729.6     810.1    schematic
width at 50 pC, transistor channel of the model bench, ns         at most 840 (own row)       717.5      729.7     810.2    schematic
INL from the least-squares line, 0.5 to 50 pC, % of full scale    at most 1.5 (0.75 stretch)  0.4868     0.6131    0.9208   schematic
10 pC read back through the 2 and 50 pC line, pC                  at most 0.3                 0.00573    0.1388    0.2589   schematic
OUT rise after the 2 pC pulse starts, ns                          at most 15                  9.668      9.668     9.871    schematic
spread of 2 pC readings over four clock phases, pC                at most 0.05 (own row)      0.02017    0.02017   0.03848  schematic
2 pC hit 1.0 us after 50 pC, shift, pC                            at most 0.1                 0.005523   0.01205   0.01205  schematic
2 pC hit 10 ns after ready, shift, pC                             at most 0.1 (own row)       0.01383    0.02295   0.02308  schematic
50 pC hit 430 ns into a 2 pC conversion, shift, pC                at most 0.1 (own row)       0.01964    0.01978   0.02694  schematic
2 pC hit 1.0 us after 500 pC, shift, pC                           at most 0.1 (own row)       0.04076    0.05004   0.05132  schematic
input-referred charge noise (.noise estimate), pC rms             at most 0.05                0.07689    0.09055   0.09055  schematic
2 pC shift under 20 mVpp 50 MHz ripple on VDD, pC                 at most 0.1                 0.05095    0.05649   0.08972  schematic
false triggers under that ripple                                  0                           0          0         0        schematic
2 pC shift from a 1 V CAL step, test mode off, pC                 at most 0.05                0.01277    0.01402   0.0156   schematic
2 pC shift from TEST rising inside the conversion, pC             at most 0.05 (own row)      0.01802    0.01808   0.01926  schematic
CAL switch off-state coupling, fF                                 at most 10 (own row)        0.07111    0.07945   0.08742  schematic
first 2 pC hit after power-up, error, pC                          at most 0.1                 0.007893   0.008545  0.01388  schematic
2 pC at the power-up time after a 1 us ramp, against settled, pC  at most 0.1 (own row)       0.001739   0.02115   0.04195  schematic
the same after a 20 us ramp, pC                                   at most 0.1 (own row)       0.001018   0.00836   0.01278  schematic
the same after 2 us with VDD at 0 V, pC                           at most 0.1 (own row)       0.0006466  0.009695  0.01933  schematic
least phase margin of every loop, deg                             at least 45                 -16.92     -11.55    0.04     schematic
power, hits at 1 MHz, mW                                          at most 4                              3.663              schematic
CAL ladder non-linearity, % of 8 pC                               at most 0.5 (stretch)                  0.1347             schematic
STROBE pedestal in test mode, ns                                                                         500.5              schematic
integrator alone, INL from the least-squares line, %              at most 1.5                 0.5035     0.5852    0.8271   extracted
model gain, ns/pC                                                                             4.595      4.595     5.016    model
model pedestal W0, ns                                                                         482.8      500       564.9    model
model against transistors, widths at 2 and 50 pC, %               at most 2                   0.1401     0.1401    0.7687   model
model's speed against transistors, same record                                                1158       1997      2006     model
logic bench, failed checks                                        0                                      0                  logic
outputs unknown after reset                                       0                                      0                  logic
sequencer's routing markers                                       0                                      0                  routed
sequencer's setup slack, slow and fast, ns                        at least 0                             1.003              routed
sequencer's hold slack, slow and fast, ns                         at least 0                             0.119              routed
trigger offset at IN, sigma of 50 samples, mV                     at most 0.5                            0.3323             schematic
================================================================  ==========================  =========  ========  =======  =========

The model's speed is its CPU time on the 2 and 50 pC record (least of three runs) against the
transistor channel's on the same record, 53 to 58 CPU seconds for 2.45 us with eight benches
running at once. The logic rows come
from Icarus runs of the sequencer inside the model, and the flow rows from the routed sequencer
at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with 5 % derates.

Conversion timing
-----------------

::

   DISC    ___/‾‾\_______________________________________________________________
   OUT     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________________
   ARM     ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
   BELOW   ________________________________________/‾‾‾‾‾‾‾‾‾‾‾\_________________
   RELEASE ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
              ^                    ^                ^  ^                 ^
              DISC                 ARM, 400-410 ns
                                            OUT falls                    ready
                                                   RELEASE and ARM fall, reset 100 ns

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

Power-up
--------

The power-up time is 25 us from the moment VDD has reached its level. From then on a 2 pC hit
reads within 0.1 pC of the settled channel's at every corner after a linear ramp from 0 V of
1 us or 20 us, and after VDD has been at 0 V for 2 us with 0.1 us edges (startup bench,
schematic with the extracted integrator, the sign-off run). These are the ramps and dropouts
for which the power-up time is stated. VMID and VTH must be up before VDD, and the figure holds
for a VMID source of 10 ohm and 1 uF.

A supply detector in the integrator holds two timers at zero while VDD is below about 0.96 V at
slow, 0.74 V at typical and 0.40 V at fast. The integrator's bias filter stays bypassed for 8 to
10 us after that, and the VMID filter in qtc_vref for 19 to 22 us, so a dropout below that level
starts the sequence again. Most of the 25 us is the VMID pin's own recovery, because the
unpowered channel draws 39 uA (typical) to 95 uA (fast) out of VMID. The levels, times and
currents of this paragraph come from one-off decks on the schematic with the extracted
integrator (2026-12-23, not committed): a DC sweep of VDD, ramps with the sequencer left out,
and the operating point with VDD at 0 V.

The bench holds RST_N low until 0.5 us before its first hit. A conversion that the supply's rise
starts when RST_N is released earlier ends at the window bound like any other.

Overload
--------

A hit beyond full scale holds OUT to the window bound, 840 to 850 ns after DISC, for charges up
to ten times full scale (500 pC), and the channel reads a 2 pC hit 1.0 us later within 0.050,
0.051 and 0.041 pC at typical, slow and fast (pileup bench, schematic, the sign-off run).
Records outside CI read 2 pC hits 1, 4 and 8 us after such a hit, and the first is already
within 0.1 pC at every corner (``make overload-recovery``). Above 500 pC the front end is driven
out of its input range: a 1000 pC hit reads shorter than a 500 pC hit and at fast its OUT rises
17.6 ns after the pulse. The maximum input charge of this version is therefore 500 pC, and IN
must not be driven below about -0.5 V. A clamp at IN is not yet in the macro.

DC supply and temperature
-------------------------

The pedestal and the gain follow the DC supply and the temperature. At typical process we ran
the model bench at each supply (27 C) and at each temperature (1.2 V), ``make model-supply`` and
``make model-temperature`` on 156fb15. Each run gives the model's own line from 0.5 to 50 pC,
with parameters from the block benches at that point, and the transistor channel's widths at 2
and 50 pC, from which a two-point pedestal and gain follow.

=============  =================  =================  =================  =================
Point          Pedestal, model    Pedestal,          Gain, model        Gain, schematic
               (ns)               schematic (ns)     (ns/pC)            (ns/pC)
=============  =================  =================  =================  =================
1.08 V, 27 C   511.1              512.6              4.698              4.529
1.20 V, 27 C   500.8              501.6              4.535              4.465
1.32 V, 27 C   489.6              490.2              4.444              4.381
1.2 V, -20 C   488.4              489.5              4.471              4.393
1.2 V, 0 C     492.9              493.9              4.499              4.424
1.2 V, 50 C    508.4              509.0              4.562              4.493
1.2 V, 85 C    520.4              520.7              4.592              4.505
=============  =================  =================  =================  =================

========================  ==================  ==================
Sensitivity               Model               Schematic
========================  ==================  ==================
pedestal to DC supply     -90 ns/V            -93 ns/V
gain to DC supply         -22 %/V             -14 %/V
pedestal to temperature   +0.30 ns/C          +0.30 ns/C
gain to temperature       +0.026 %/C          +0.024 %/C
========================  ==================  ==================

At the schematic's -93 ns/V a DC supply 10 mV off the one at which the tester calibrated the
channel moves the pedestal by 0.93 ns, 0.21 pC through the gain, so the tester must calibrate at
the operating supply, and a channel that drifts by more than 0.1 pC needs its supply held within
5 mV. The ripple of the supply at 50 MHz is a separate figure, in the table above. The model
reads the gain's fall with the supply larger than the transistors do, because it leaves out the
front end's compression at full scale, which grows at low supply (design notes, channel model).

Hit rate
--------

``make model-rate`` runs 4,000 hits with Poisson arrivals at a 1 MHz mean on the model at
typical, each of 0.5, 2, 10 or 50 pC at random (seed 20261221, 156fb15), and reads each against
the same charge alone. 58 % of the hits are converted, since a hit that comes while the channel is
busy is lost (dead time at most 0.95 us). Of the converted hits, 41 % had no other hit within
the microsecond before them or before their ARM, and these read within 0.018 pC of the lone hit
(0.009 pC rms). The others carry the charge of a hit that came in their gate, or the tail of one
that came just before, and read 18.6 pC rms off; the sequencer has no pile-up flag.

Charge resolution
-----------------

The model carries no noise, so ``make model-resolution`` adds the .noise estimate of the noise
bench at typical (0.091 pC rms, schematic) to each reading as a seeded Gaussian sample. 2,000
lone hits at 0.5, 2 and 50 pC on the model at typical, read through the model's own line from
0.5 to 50 pC, with the model and noise runs of the fresh-clone sign-off run on f836d5f, give
means of 0.495, 2.002 and 49.996 pC and a sigma of 0.091, 0.090 and 0.090 pC
(doc/charge_resolution.png). The offsets from the true charge are the model's
non-linearity at those points. The sigma is the specification's noise figure, which the channel
misses (see Known limits).

Test mode and the tester
------------------------

With TEST high the CAL switch connects Ccal (8 pF) to IN, so a falling step on CAL draws 1 pC for
each 125 mV. CALEN follows TEST only while the channel is idle, and no hit is taken for 500 ns
after a mode change. A STROBE edge in test mode starts a conversion with no charge, which gives
the pedestal. The tester gives one STROBE edge and then a ladder of steps from 1 to 8 pC, fits
width = intercept + gain x q to the steps, and checks the pedestal, the gain and the ladder's
residual against the limits below (``python3 -m tester RECORD``, see the README).

==============  ==========================================  =============================
Figure          Limit                                       Reason
==============  ==========================================  =============================
pedestal        above 444 ns                                the latest ARM plus the width
                                                            comparator
50 pC width     below 840 ns                                the earliest window bound
CAL offset      intercept within 0.1 pC of the pedestal     a reading shift of 0.1 pC
residual        at most 0.5 % of 8 pC                       the CAL ladder row
gain            above 0                                     width is the only reading
==============  ==========================================  =============================

On the ladder bench at typical (schematic, the fresh-clone sign-off run on f836d5f) the tester
reads a gain of 4.649 ns/pC, an intercept of 500.56 ns and a STROBE pedestal of 500.53 ns, so
the CAL switch adds 0.005 pC. The largest residual is 0.135 % of 8 pC and the 50 pC width
733 ns, and the channel passes (doc/cal_ladder_fit.png, from ``make tester-fit`` and ``make
ladder-png`` on that run). The ladder's gain is 1.1 % above the slope of the whole range
(4.600 ns/pC, inl bench), because the front end compresses towards full scale. A 50 pC hit
(729.6 ns at typical, func bench) read through the ladder's pedestal and gain reads 49.3 pC, so a
tester that needs full scale to
better than 3 % adds a large CAL step or uses the characterised line.

Known limits
------------

These figures are not met in this version, and stand on the project's pending list with their
reasons.

- Noise: 0.091 pC rms at typical and 0.077 pC at slow (.noise estimate, schematic, the sign-off
  run) against 0.05 pC rms. The V/I's own devices lead, then the ladder's sampled level, the
  LNA with its resistors and the filter.
- The reset amplifier's loop is unstable while its slew boost conducts (least phase margin
  -11.55, 0.04 and -16.92 degrees at typical, slow and fast), after a large hit; every other loop
  keeps 51 degrees or more.
- Above 500 pC the reading falls as the charge grows (see Overload).
- Under mismatch W0 spreads by about 19 ns sigma, and at fast a sample's W0 came within the
  width comparator's delay of ARM; VTH must be trimmed on each channel to 1.5 mV above its own
  trip point, since 2 of 20 samples at typical trip past the untrimmed level. At ff, 1.32 V and
  -20 C, conversions fail under mismatch: a sample's W0 falls under ARM, so its 0.5 pC hit runs
  to the window bound, and another sample's 50 pC hit runs to the bound.
- INL misses the 0.75 % stretch goal at slow (0.92 %), at ff, 1.08 V, 85 C and at ss, 1.32 V,
  -20 C. At ss, 1.08 V and 85 C it fails the 1.5 % limit, and a 10 pC hit read back through the
  2 and 50 pC line fails 0.3 pC.
- A 30 mV supply step inside a conversion moves its reading by about 0.33 pC.

Curves
------

.. figure:: transfer_inl.png

   OUT width against charge and its INL, inl bench at typical (schematic, the sign-off run).

.. figure:: noise_at_in.png

   Noise of the currents into Cint referred to IN, .noise at typical and slow (schematic,
   the sign-off run).

.. figure:: cal_ladder_fit.png

   The CAL ladder's widths and the tester's fit, ladder bench at typical (schematic, the sign-
   off run).

.. figure:: charge_resolution.png

   Readings of 0.5, 2 and 50 pC on the model with the .noise estimate added as seeded Gaussian
   samples (model, from the sign-off run's model and noise runs).

.. figure:: qtc_integrator_layout.png

   The integrator's layout, 217,546 um2 (``signoff run signoff/qtc_integrator.toml`` in the
   sign-off run).