ibaqt model: release, crossing and reset of the integrator with its levels and width comparator
.include sg13g2_stdcell.spice

* supply and pins
VDD vdd 0 {vdd}
VDDI vddi 0 {vdd}

* bias as the channel takes it, from qtc_bias and the IREF pin's 10 uA with 1 Mohm
IREF 0 iref 10u
RIREF iref 0 1meg
XB iref nb_lna nb_lpf nb_disc ibi ibw ibv vdd 0 qtc_bias
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* filter output at rest
RIN vmid in 100

* released at 100 ns, armed 410 ns later as after a hit, reset from 1200 ns, so that a W0 up
* to the window bound is measured
VREL relsrc 0 pwl(0 0 100n 0 100.1n {vdd} 1200n {vdd} 1200.1n 0)
VARM armsrc 0 pwl(0 0 510n 0 510.1n {vdd} 1200n {vdd} 1200.1n 0)
XBR rel relsrc vdd 0 sg13g2_buf_1
XBA arm armsrc vdd 0 sg13g2_buf_1

XV vmid vref vstart ibv pwrup vdd 0 qtc_vref
XI in vmid vstart rel arm cint ibi pwrup vddi 0 qtc_integrator
XW cint vref below ibw vdd 0 qtc_wcomp
XWL below 0 cparasitic c=20f

.nodeset v(vmid)=0.35 v(vstart)=0.6 v(vref)=0.3 v(cint)=0.6
.ic v(vmid)=0.35

.control
save v(cint) v(below) v(rel) v(vref) v(vdd)
* release, crossing and reset
tran 1n 1350n
meas tran vdd_level find v(vdd) at=50n
let half = 0.5*vdd_level
meas tran vstart_v find v(cint) at=99n
meas tran t_release when v(rel)=half rise=1
meas tran t_cross when v(cint)=v(vref) fall=1
meas tran vref_v find v(vref) at=t_cross
meas tran t_below when v(below)=half rise=1
meas tran v_low find v(cint) at=1200n
meas tran v_end find v(cint) at=1350n
let v_99 = v_low + 0.99*(v_end - v_low)
meas tran t_back when v(cint)=v_99 rise=1 from=1200n
let w0_ns = (t_below - t_release)*1e9
let wcomp_delay_ns = (t_below - t_cross)*1e9
let reset_tau_ns = (t_back - 1200.05n)*1e9/ln(100)
let ramp_ns = (t_cross - t_release)*1e9
print w0_ns wcomp_delay_ns reset_tau_ns ramp_ns
.endc
.end
