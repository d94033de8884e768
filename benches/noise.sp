ibaqt noise: input-referred charge noise of the channel, each part over its own window
* ngspice runs .noise only with the sparse solver, not with KLU
.option sparse

VSUP vdd_pin 0 {vdd}
.include circuits/qtc_channel.spice
.include benches/include/pins.inc

* PMT: ac current out of IN, 5 pF, 1 nH
IPMT pmt 0 dc 0 ac 1
CPMT pmt 0 5p
LPMT pmt in_pin 1n

* pins at rest
VCAL cal_s 0 0
RCAL cal_s cal_pin 50
COUT out_pin 0 50f

* logic nets: released, gate open, calibration off
VREL release_d 0 {vdd}
VARM arm_d 0 0
VCALEN calen_d 0 0
VOUT out_d 0 {vdd}

XDUT vdd_pin 0 in_pin vmid_pin vth_pin cal_pin iref_pin out_pin
+ disc_d below_d out_d release_d arm_d calen_d qtc_channel

* Cint held at the gate's mid level, current sensed in VHOLD
* LHOLD and RHOLD are altered between the runs: short for the currents, 1 GH for the
* conversion to charge, and open for the sampled levels.
VHOLD hold 0 0.45
LHOLD hold hold_l 1p
RHOLD hold_l xdut.cint 1m noisy=0
HSENSE current 0 VHOLD 1k

* sampled levels: VREF at the crossing less CINT at the release, one 2 pC width earlier
ECINT cint_now 0 xdut.cint 0 1
TDELAY cint_now 0 cint_late 0 z0=50 td=500n
GMATCH cint_late 0 cint_late 0 20m
ESAMPLE sample 0 xdut.vref cint_late 1

* width comparator at its trip point: VREF from an ideal source, so only its own noise
* counts here, and a 1 GH servo from its first stage back to its CINT input
IREFC 0 iref_c 10u
RIREFC iref_c 0 1meg
XBIASC iref_c 0 0 0 0 ib_c 0 vdd_pin 0 qtc_bias
VREFC vref_c 0 0.3
XWCC trip vref_c below_c ib_c vdd_pin 0 qtc_wcomp
LSERVO xwcc.o1 trip 1g
CSERVO trip drive_c 1g
VDRIVE drive_c 0 dc 0 ac 1

.control
* currents into Cint, counted over the gate for the front end (ARM at 400 to 410 ns) and over
* the 2 pC width for the integrator's own devices and bias
* The width is fixed at 500 ns, inside the 440 to 600 ns that the timing allows for a 2 pC
* hit, because a bench shares no results; a white term moves by 5% for 50 ns.
noise v(current) ipmt dec 20 1k 1g 1
setplot previous
let gate_s = 0*frequency + 405n
let width_s = 0*frequency + 500n
set filetype=ascii
write noise.raw
set appendwrite

* Cint volts per pC at IN, at 100 kHz with Cint free
alter lhold = 1g
ac lin 1 100k 100k
let volts_per_pc = 2*pi*frequency*mag(v(xdut.cint))*1e-12
print volts_per_pc
set conversion = "$&volts_per_pc"

* sampled levels, reset loop closed
alter @vrel[dc] = 0
alter rhold = 1e12
noise v(sample) ipmt dec 20 1k 1g 1
setplot previous
let sample_volts_per_pc = 0*frequency + $conversion
write noise.raw

* width comparator, input-referred
noise v(xwcc.o1) vdrive dec 20 1k 1g 1
setplot previous
let input_volts_per_pc = 0*frequency + $conversion
write noise.raw
.endc
.end
