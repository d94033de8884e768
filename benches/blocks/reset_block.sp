reset block: Cint back to its idle level after a 50 pC conversion and after an overload
.include sg13g2_stdcell.spice

* supply and pins
VDD vdd 0 dc {vdd} ac 1
VAMI vdd vddi 0
IBI vdd ibi 10u
IBV vdd ibv 10u
IBW vdd ibw 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* filter output: one 50 pC pulse, through 100 ohm
BSIG insrc vmid v=(0.0766416)*u(time-1.995e-06)*((time-1.995e-06)/3e-08)*exp(1-(time-1.995e-06)/3e-08)
RIN insrc in 100

* blocks, with the channel's wire loads
XV vmid vref vstart ibv pwrup vdd 0 qtc_vref
XI in vmid vstart rel arm cint ibi pwrup vddi 0 qtc_integrator
XW cint vref below ibw vdd 0 qtc_wcomp
XW1 cint 0 cparasitic c=50f
XW2 vstart 0 cparasitic c=50f
XW3 vref 0 cparasitic c=30f
XW4 rel 0 cparasitic c=20f
XW5 arm 0 cparasitic c=20f

* sequencer stand-in
* A hit at 2 us ends on the first BELOW edge once armed. The hit at 4 us has BELOW
* masked, so Idis runs until the window bound at 4.85 us and Cint ends near VSS.
VSTRT strt_s 0 pwl(0 0 2000n 0 2000.1n {vdd} 2010n {vdd} 2010.1n 0 4000n 0 4000.1n {vdd}
+ 4010n {vdd} 4010.1n 0)
VARMW armw_s 0 pwl(0 0 2410n 0 2410.1n {vdd} 3500n {vdd} 3500.1n 0 4410n 0 4410.1n {vdd}
+ 5500n {vdd} 5500.1n 0)
VBEN ben_s 0 pwl(0 0 2410n 0 2410.1n {vdd} 3500n {vdd} 3500.1n 0)
VBND bnd_s 0 pwl(0 0 4850n 0 4850.1n {vdd} 4860n {vdd} 4860.1n 0)
VZERO zero_s 0 0
XBBEL below_d below vdd 0 sg13g2_buf_1
ASTIM [strt_s armw_s ben_s bnd_s below_d zero_s] [d_strt d_armw d_ben d_bnd d_below d_zero] to_logic
AEND [d_below d_ben] d_end gand
ASTOP [d_end d_bnd] d_stop gor
AFF d_zero d_stop d_strt d_zero d_rel d_relb ff
AARM [d_rel d_armw] d_arm gand
AOUT [d_rel d_arm] [rel_d arm_d] to_analog
XBREL rel rel_d vdd 0 sg13g2_buf_2
XBARM arm arm_d vdd 0 sg13g2_buf_2
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p
.model gand d_and rise_delay=10p fall_delay=10p
.model gor d_or rise_delay=10p fall_delay=10p
.model ff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* The operating point can fail to converge here, and the transient would then open on
* the pin's 1 uF still charging, so the slow nodes get a start.
.nodeset v(vmid)=0.35 v(vstart)=0.6 v(vref)=0.3 v(cint)=0.6
.ic v(vmid)=0.35

.control
save v(cint) v(vstart) v(vref) v(rel) v(below) i(vami) v(vdd)
op
let vnom = v(vdd)
let offset_mv = (v(cint) - v(vstart))*1e3
echo "idle_offset_mv = $&offset_mv"

* DC supply sensitivity, a sweep 10 mV either side, each point starting from the last
let vhi = vnom + 0.01
let vlo = vnom - 0.01
dc VDD $&vlo $&vhi 0.005
let idle = v(cint) - v(vref)
let ladder = v(vstart) - v(vref)
let last = length(idle) - 1
let span = v(vdd)[last] - v(vdd)[0]
let dc_cint_mv_per_mv = (idle[last] - idle[0])/span
let dc_vstart_mv_per_mv = (ladder[last] - ladder[0])/span
echo "dc_cint_mv_per_mv = $&dc_cint_mv_per_mv"
echo "dc_vstart_mv_per_mv = $&dc_vstart_mv_per_mv"

* idle CINT against 20 mVpp of supply ripple
ac lin 1 50meg 50meg
let cint_ripple_mvpp = 20*abs(v(cint))
let vstart_ripple_mvpp = 20*abs(v(vstart))
echo "cint_ripple_mvpp = $&cint_ripple_mvpp"
echo "vstart_ripple_mvpp = $&vstart_ripple_mvpp"

tran 0.2n 5.5u
let vh = op1.vnom/2
meas tran tfall1 when v(rel)=$&vh fall=1 from=2.1u
meas tran tfall2 when v(rel)=$&vh fall=1 from=4.1u
meas tran idle1 find v(cint) at=1.99u
meas tran idle2 find v(cint) at=3.99u
meas tran vs1 find v(vstart) at=1.99u
meas tran vr1 find v(vref) at=1.99u
let t1 = tfall1 + 100n
let t2 = tfall2 + 100n
meas tran c1 find v(cint) at=$&t1
meas tran c2 find v(cint) at=$&t2
meas tran s1 find v(vstart) at=$&t1
meas tran r1 find v(vref) at=$&t1
meas tran low2 find v(cint) at=$&tfall2
meas tran iidle avg i(vami) from=1.5u to=1.99u
let reset_err_mv = (c1 - idle1)*1e3
let reset_err_overload_mv = (c2 - idle2)*1e3
let vstart_kick_mv = (s1 - vs1)*1e3
let vref_kick_mv = (r1 - vr1)*1e3
let width_ns = (tfall1 - 2u)*1e9
let integ_idle_ua = iidle*1e6
echo "reset_err_mv = $&reset_err_mv"
echo "reset_err_overload_mv = $&reset_err_overload_mv"
echo "vstart_kick_mv = $&vstart_kick_mv"
echo "vref_kick_mv = $&vref_kick_mv"
echo "overload_start_v = $&low2"
echo "width_50pc_ns = $&width_ns"
echo "integ_idle_ua = $&integ_idle_ua"
wrdata reset.txt v(cint) v(vstart) v(vref) v(rel)
.endc
.end
