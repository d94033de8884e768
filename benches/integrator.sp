integrator alone: width against charge, 0.5 to 50 pC
.include sg13g2_stdcell.spice
.include circuits/qtc_vref.spice
.include circuits/qtc_wcomp.spice

* supply, bias and VMID
VDD vdd 0 {vdd}
IBI vdd ibi 10u
IBV vdd ibv 10u
IBW vdd ibw 10u
VM vmidsrc 0 0.35
RM vmidsrc vmid 10
CM vmid 0 1u

* filter output pulses for each charge (125 ohm times Q), through 100 ohm
BSIG insrc vmid v=(0.000766415)*u(time-1.995e-06)*((time-1.995e-06)/3e-08)*exp(1-(time-1.995e-06)/3e-08)+(0.00153283)*u(time-3.495e-06)*((time-3.495e-06)/3e-08)*exp(1-(time-3.495e-06)/3e-08)+(0.00306566)*u(time-4.995e-06)*((time-4.995e-06)/3e-08)*exp(1-(time-4.995e-06)/3e-08)+(0.00766415)*u(time-6.495e-06)*((time-6.495e-06)/3e-08)*exp(1-(time-6.495e-06)/3e-08)+(0.0153283)*u(time-7.995e-06)*((time-7.995e-06)/3e-08)*exp(1-(time-7.995e-06)/3e-08)+(0.0306566)*u(time-9.495e-06)*((time-9.495e-06)/3e-08)*exp(1-(time-9.495e-06)/3e-08)+(0.053649)*u(time-1.0995e-05)*((time-1.0995e-05)/3e-08)*exp(1-(time-1.0995e-05)/3e-08)+(0.0766415)*u(time-1.2495e-05)*((time-1.2495e-05)/3e-08)*exp(1-(time-1.2495e-05)/3e-08)
RIN insrc in 100

* RELEASE and ARM from kit buffers
VREL relsrc 0 pwl(0 0 500n 0 500.1n {vdd} 1350n {vdd} 1350.1n 0 2000n 0 2000.1n {vdd} 2850n {vdd} 2850.1n 0 3500n 0 3500.1n {vdd} 4350n {vdd} 4350.1n 0 5000n 0 5000.1n {vdd} 5850n {vdd} 5850.1n 0 6500n 0 6500.1n {vdd} 7350n {vdd} 7350.1n 0 8000n 0 8000.1n {vdd} 8850n {vdd} 8850.1n 0 9500n 0 9500.1n {vdd} 10350n {vdd} 10350.1n 0 11000n 0 11000.1n {vdd} 11850n {vdd} 11850.1n 0 12500n 0 12500.1n {vdd} 13350n {vdd} 13350.1n 0)
VARM armsrc 0 pwl(0 0 910n 0 910.1n {vdd} 1350n {vdd} 1350.1n 0 2410n 0 2410.1n {vdd} 2850n {vdd} 2850.1n 0 3910n 0 3910.1n {vdd} 4350n {vdd} 4350.1n 0 5410n 0 5410.1n {vdd} 5850n {vdd} 5850.1n 0 6910n 0 6910.1n {vdd} 7350n {vdd} 7350.1n 0 8410n 0 8410.1n {vdd} 8850n {vdd} 8850.1n 0 9910n 0 9910.1n {vdd} 10350n {vdd} 10350.1n 0 11410n 0 11410.1n {vdd} 11850n {vdd} 11850.1n 0 12910n 0 12910.1n {vdd} 13350n {vdd} 13350.1n 0)
XBR rel relsrc vdd 0 sg13g2_buf_1
XBA arm armsrc vdd 0 sg13g2_buf_1

XV vmid vref vstart ibv vdd 0 qtc_vref
XI in vmid vstart rel arm cint ibi vdd 0 qtc_integrator
XW cint vref below ibw vdd 0 qtc_wcomp
XWL below 0 cparasitic c=20f

* At ss and -20 C the operating point failed to converge on some extractions, and the
* transient start that ngspice falls back on left VMID and CINT far off. A 1 Tohm path
* from every node to ground lets gmin stepping converge.
.option rshunt=1e12

.control
save v(cint) v(below) v(vref) v(vstart)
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

* least-squares line through the eight hits
let qa=vector(8)
let wa=vector(8)
let qa[0]=0.5
let wa[0]=w1
let qa[1]=1
let wa[1]=w2
let qa[2]=2
let wa[2]=w3
let qa[3]=5
let wa[3]=w4
let qa[4]=10
let wa[4]=w5
let qa[5]=20
let wa[5]=w6
let qa[6]=35
let wa[6]=w7
let qa[7]=50
let wa[7]=w8
let mq=mean(qa)
let mw=mean(wa)
let slope=mean((qa-mq)*(wa-mw))/mean((qa-mq)*(qa-mq))
let res=wa-(mw+slope*(qa-mq))
let inl_pct=100*vecmax(abs(res))/(slope*49.5)
let ns_per_pc=slope
let w0_ns=w0
echo "inl_pct = $&inl_pct"
echo "ns_per_pc = $&ns_per_pc"
echo "w0_ns = $&w0_ns"
echo "widths $&w0 $&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&w7 $&w8"
.endc
.end
