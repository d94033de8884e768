integrator, reference and width comparator
.include sg13g2_stdcell.spice

* supply and pins
VDD vdd 0 {vdd}
VDDI vddi 0 {vdd}
IBI vdd ibi 10u
IBV vdd ibv 10u
IBW vdd ibw 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* filter output: alpha pulses of the LPF output integral (125 ohm times Q), through 100 ohm
BSIG insrc vmid v=(0.000766416)*u(time-1.995e-06)*((time-1.995e-06)/3e-08)*exp(1-(time-1.995e-06)/3e-08)+(0.00306566)*u(time-3.495e-06)*((time-3.495e-06)/3e-08)*exp(1-(time-3.495e-06)/3e-08)+(0.00766416)*u(time-4.995e-06)*((time-4.995e-06)/3e-08)*exp(1-(time-4.995e-06)/3e-08)+(0.0153283)*u(time-6.495e-06)*((time-6.495e-06)/3e-08)*exp(1-(time-6.495e-06)/3e-08)+(0.0306566)*u(time-7.995e-06)*((time-7.995e-06)/3e-08)*exp(1-(time-7.995e-06)/3e-08)+(0.0536491)*u(time-9.495e-06)*((time-9.495e-06)/3e-08)*exp(1-(time-9.495e-06)/3e-08)+(0.0766416)*u(time-1.0995e-05)*((time-1.0995e-05)/3e-08)*exp(1-(time-1.0995e-05)/3e-08)+(0.00306566)*u(time-1.2495e-05)*((time-1.2495e-05)/3e-08)*exp(1-(time-1.2495e-05)/3e-08)+(0.0766416)*u(time-1.2915e-05)*((time-1.2915e-05)/3e-08)*exp(1-(time-1.2915e-05)/3e-08)
RIN insrc in 100

* logic from kit buffers
VREL relsrc 0 pwl(0 0 500.0000n 0 500.1000n {vdd} 1350.0000n {vdd} 1350.1000n 0 2000.0000n 0 2000.1000n {vdd} 2850.0000n {vdd} 2850.1000n 0 3500.0000n 0 3500.1000n {vdd} 4350.0000n {vdd} 4350.1000n 0 5000.0000n 0 5000.1000n {vdd} 5850.0000n {vdd} 5850.1000n 0 6500.0000n 0 6500.1000n {vdd} 7350.0000n {vdd} 7350.1000n 0 8000.0000n 0 8000.1000n {vdd} 8850.0000n {vdd} 8850.1000n 0 9500.0000n 0 9500.1000n {vdd} 10350.0000n {vdd} 10350.1000n 0 11000.0000n 0 11000.1000n {vdd} 11850.0000n {vdd} 11850.1000n 0 12500.0000n 0 12500.1000n {vdd} 13350.0000n {vdd} 13350.1000n 0)
VARM armsrc 0 pwl(0 0 910.0000n 0 910.1000n {vdd} 1350.0000n {vdd} 1350.1000n 0 2410.0000n 0 2410.1000n {vdd} 2850.0000n {vdd} 2850.1000n 0 3910.0000n 0 3910.1000n {vdd} 4350.0000n {vdd} 4350.1000n 0 5410.0000n 0 5410.1000n {vdd} 5850.0000n {vdd} 5850.1000n 0 6910.0000n 0 6910.1000n {vdd} 7350.0000n {vdd} 7350.1000n 0 8410.0000n 0 8410.1000n {vdd} 8850.0000n {vdd} 8850.1000n 0 9910.0000n 0 9910.1000n {vdd} 10350.0000n {vdd} 10350.1000n 0 11410.0000n 0 11410.1000n {vdd} 11850.0000n {vdd} 11850.1000n 0 12910.0000n 0 12910.1000n {vdd} 13350.0000n {vdd} 13350.1000n 0)
XBR rel relsrc vdd 0 sg13g2_buf_1
XBA arm armsrc vdd 0 sg13g2_buf_1

XV vmid vref vstart ibv pwrup vdd 0 qtc_vref
XI in vmid vstart rel arm cint ibi pwrup vddi 0 qtc_integrator
XW cint vref below ibw vdd 0 qtc_wcomp
XWL below 0 cparasitic c=20f

* Cint seen alone, switch open, for its capacitance
IBI2 vdd ibi2 10u
XI2 vmid vmid vstart vdd 0 cint2 ibi2 pwrup2 vdd 0 qtc_integrator
ICK 0 cint2 dc 0 ac 1

* Cint held at mid-range, released and armed, for the net discharge. Its devices are
* renumbered in the extracted integrator, so the current is read at the pin.
IBI3 vdd ibi3 10u
XI3 vmid vmid vstart vdd vdd cint3 ibi3 pwrup3 vdd 0 qtc_integrator
VC3 cint3 0 0.45

* The operating point can fail to converge here, and the transient would then open on
* the pin's 1 uF still charging, so the slow nodes get a start.
.nodeset v(vmid)=0.35 v(vstart)=0.6 v(vref)=0.3 v(cint)=0.6
.ic v(vmid)=0.35

.control
save v(cint) v(below) v(vstart) v(vref) i(vddi) i(vc3) v(cint2)
op
let idis_ua=-1e6*i(vc3)
print idis_ua
ac lin 1 1meg 1meg
let cint_pf=abs(imag(1/v(cint2)))/(2*pi*1e6)*1e12
print cint_pf

tran 0.5n 14000n
meas tran tb0 when v(below)=0.5 rise=1 from=9e-07
let w0=(tb0-5e-07)*1e9
meas tran tb1 when v(below)=0.5 rise=1 from=2.4e-06
let w1=(tb1-2e-06)*1e9
meas tran tb2 when v(below)=0.5 rise=1 from=3.9e-06
let w2=(tb2-3.5e-06)*1e9
meas tran tb3 when v(below)=0.5 rise=1 from=5.4e-06
let w3=(tb3-5e-06)*1e9
meas tran tb4 when v(below)=0.5 rise=1 from=6.9e-06
let w4=(tb4-6.5e-06)*1e9
meas tran tb5 when v(below)=0.5 rise=1 from=8.4e-06
let w5=(tb5-8e-06)*1e9
meas tran tb6 when v(below)=0.5 rise=1 from=9.9e-06
let w6=(tb6-9.5e-06)*1e9
meas tran tb7 when v(below)=0.5 rise=1 from=1.14e-05
let w7=(tb7-1.1e-05)*1e9
meas tran tb8 when v(below)=0.5 rise=1 from=1.29e-05
let w8=(tb8-1.25e-05)*1e9
let w0_ns=w0
let ns_per_pc=(w7-w2)/48
let qa=vector(7)
let wa=vector(7)
let qa[0]=0.5
let qa[1]=2
let qa[2]=5
let qa[3]=10
let qa[4]=20
let qa[5]=35
let qa[6]=50
let wa[0]=w1
let wa[1]=w2
let wa[2]=w3
let wa[3]=w4
let wa[4]=w5
let wa[5]=w6
let wa[6]=w7
let mq=mean(qa)
let mw=mean(wa)
let slope=mean((qa-mq)*(wa-mw))/mean((qa-mq)*(qa-mq))
let res=wa-(mw+slope*(qa-mq))
let inl_pct=100*vecmax(abs(res))/(w7-w1)
let late_hit_dq_pc=(w8-w2)/ns_per_pc
* against the idle level just before the next release
meas tran vc_idle find v(cint) at=1.249e-05
meas tran vc_rst find v(cint) at=1.195e-05
let reset_err_mv=(vc_rst-vc_idle)*1e3
meas tran iavg avg i(vddi) from=3e-07 to=4.9e-07
let gm_ms=ns_per_pc*op1.idis_ua/125
echo "gm_ms = $&gm_ms"
echo "w0_ns = $&w0_ns"
echo "ns_per_pc = $&ns_per_pc"
echo "inl_pct = $&inl_pct"
echo "late_hit_dq_pc = $&late_hit_dq_pc"
echo "reset_err_mv = $&reset_err_mv"
let integ_i_ma=-iavg*1e3
echo "integ_i_ma = $&integ_i_ma"
echo "widths $&w0 $&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&w7 $&w8"
.endc
.end
